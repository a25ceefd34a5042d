* Lane array: eight output legs with enables
.include level_shifter.spice

* One lane's leg
* lane_low is the low level of every steering gate of the lane. It moves at a
* starved rate of about 0.5 uA into 1 pF, so a lane's units enter and leave
* saturation over a few microseconds, and the charge that they take from the
* shared gate line is spread over several of its time constants.
.subckt lane_leg VDDA VSSA VCCD gate pout_c range range_n lane_bias EN IOUT

* Enable level shifter
* SPICE names ignore case, so the shifted pair must not be called en.
XLSE VDDA VCCD VSSA EN lane_on lane_on_n level_shifter

* Starved drive of lane_low, a tenth of a unit each way
XRUP ramp_up gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRUPS lane_low lane_on ramp_up VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDNS lane_low lane_on ramp_down VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDN ramp_down lane_bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* To VSSA, so that an enabled lane starts with its steering on while VDDA ramps
XCLOW lane_low VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Gate of units 2 to 4 towards IOUT: VDDA in the 5 uA range, else lane_low
XGIU iout_gate range_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIN iout_gate range_n lane_low VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIP iout_gate range lane_low VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate of units 2 to 4 towards VSSA: VDDA in the 20 uA range, else lane_low
XGVU dump_gate range VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGVN dump_gate range lane_low VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGVP dump_gate range_n lane_low VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output units, 5 uA each, the size of the pout diode's units
* W = 20 and L = 20 sit on the mismatch floor of the unit sweep (0.22% sigma)
* with the least gate load.
XU1 unit1 gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU2 unit2 gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU3 unit3 gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU4 unit4 gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC1 steer1 pout_c unit1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC2 steer2 pout_c unit2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC3 steer3 pout_c unit3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC4 steer4 pout_c unit4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Range steering, a second cascode
* Unit 1 always feeds IOUT, and its dummy keeps the four stacks alike.
XS1 IOUT lane_low steer1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD1 VSSA VDDA steer1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 IOUT iout_gate steer2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD2 VSSA dump_gate steer2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 IOUT iout_gate steer3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD3 VSSA dump_gate steer3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 IOUT iout_gate steer4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD4 VSSA dump_gate steer4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lane_leg

.subckt lane_array VDDA VSSA VCCD gate pout_c range range_n EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7

* Bias of the starved pull-downs, a tenth of a unit from the gate line
XBP lane_bias gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN lane_bias lane_bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Legs
XLANE0 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN0 IOUT0 lane_leg
XLANE1 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN1 IOUT1 lane_leg
XLANE2 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN2 IOUT2 lane_leg
XLANE3 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN3 IOUT3 lane_leg
XLANE4 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN4 IOUT4 lane_leg
XLANE5 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN5 IOUT5 lane_leg
XLANE6 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN6 IOUT6 lane_leg
XLANE7 VDDA VSSA VCCD gate pout_c range range_n lane_bias EN7 IOUT7 lane_leg
.ends lane_array
