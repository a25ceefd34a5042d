* Lane array: eight output legs with enables
.include level_shifter.spice

* One lane's leg
* A lane moves about 0.86 pC of gate charge as its units enter or leave
* triode. That charge is taken from the lane's own park leg, never from the
* shared gate line: the lane's gate node lane_gate sits on park while the
* steering turns on or off, and moves to the gate line only after park has
* settled, at the gate line's own voltage. The order is set by dly, a starved
* ramp of a few microseconds: on enable the steering turns on first and the
* gate follows, on disable the gate leaves first and the steering follows.
.subckt lane_leg VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN IOUT

* Enable level shifter
* SPICE names ignore case, so the shifted pair must not be called en.
XLSE VDDA VCCD VSSA EN lane_on lane_on_n level_shifter

* Delayed enable
* dly rises through two long PMOS with their gates at VSSA, so that an
* enabled lane reaches the gate line before the reference has any current,
* and falls at a tenth of a unit from lane_bias, so that a disabled lane's
* park leg has settled before its steering turns off.
XRUP1 ramp_mid VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUP2 ramp_up VSSA ramp_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUPS dly lane_on_n ramp_up VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDNS dly lane_on_n ramp_down VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDN ramp_down lane_bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cd, split so that dly starts at about 0.3 VDDA as VDDA comes up
* That is below the gates' threshold, so a lane starts on park, and
* an enabled lane leaves park sooner at power-up than after an EN edge.
XCDLY dly VSSA sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCDLYT VDDA dly sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* Steering off only when lane_on and dly are both low, lane_low = NOR
* dly's devices are long, because it crosses their threshold slowly.
XNRP1 nor_mid lane_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRP2 lane_low dly nor_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRN1 lane_low lane_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN2 lane_low dly VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate on the line only when lane_on and dly are both high, line_n = NAND
XNDP1 line_n lane_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDP2 line_n dly VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDN1 line_n lane_on nand_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN2 nand_mid dly VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNP line line_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN line line_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park select, two inverters behind line
* The gate line's switch opens before the park switch closes, because the
* idle park node rests near VDDA and would put its charge on the line.
XPKP1 park_n line VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKN1 park_n line VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKP2 park park_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKN2 park park_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate switches, small so that their own charge stays near 1% of a lane's
XTLN gate line lane_gate VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTLP gate line_n lane_gate VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPN park_node park_n lane_gate VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP park_node park lane_gate VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate filter share
* An enabled lane joins its own share of the gate filter's resistance from
* pout to the gate line, so that the line's time constant, and with it the
* supply rejection, moves little with the number of lanes enabled. Eight
* shares in parallel with Rf come to about 13 kOhm at tt. The share joins and
* leaves with the lane's gates, while pout and the line sit at one voltage,
* so it moves no charge. Its switch sits at pout, whose own charge the pout
* diode takes up in tens of nanoseconds.
XSHN pout line share VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHP pout line_n share VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSH share gate VDDA sky130_fd_pr__res_high_po w=0.35 l=105

* Cascode gate switches
* The cascodes move about 0.2 pC a lane on pout_c, which reaches the pout
* diode through its bias string, so they are parked with the units. Each
* switch is a pair, whose gate swings cancel on pout_c's small capacitance.
XTCN pout_c line lane_cas VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTCP pout_c line_n lane_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQN park_cas park_n lane_cas VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQP park_cas park lane_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Park leg, at the units' current density
* The diode's 6 um carry what the 6 um sink mirrors from lane_bias, which
* itself carries the gate line's density, so park sits at the gate line's
* VSG. 1.5 uA sets park's time constant near 0.8 us on the four units.
* The string below it is the pout_c string scaled by 20 uA / 1.5 uA, in the
* same poly, so park_cas sits at pout_c.
XPKD park_node park_node VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPKR park_node park_cas VSSA sky130_fd_pr__res_high_po w=0.35 l=385
XCPC VDDA park_cas sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XPKS park_cas park_n park_sink VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPKI park_sink lane_bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
XU1 unit1 lane_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU2 unit2 lane_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU3 unit3 lane_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU4 unit4 lane_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC1 steer1 lane_cas unit1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC2 steer2 lane_cas unit2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC3 steer3 lane_cas unit3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC4 steer4 lane_cas unit4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

.subckt lane_array VDDA VSSA VCCD gate pout pout_c range range_n EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7

* Lane bias from the gate line
* XBP copies the gate line's current density into lane_bias, so that every
* park leg, the same 6 um, carries it too.
XBP lane_bias gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN lane_bias lane_bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Legs
XLANE0 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN0 IOUT0 lane_leg
XLANE1 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN1 IOUT1 lane_leg
XLANE2 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN2 IOUT2 lane_leg
XLANE3 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN3 IOUT3 lane_leg
XLANE4 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN4 IOUT4 lane_leg
XLANE5 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN5 IOUT5 lane_leg
XLANE6 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN6 IOUT6 lane_leg
XLANE7 VDDA VSSA VCCD gate pout pout_c range range_n lane_bias EN7 IOUT7 lane_leg
.ends lane_array
