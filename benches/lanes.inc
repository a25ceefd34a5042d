* Eight loaded lanes and their enables
* The deck that includes this defines vdd, vccd, tramp, tvccd and held.

* Lane diodes and their routes
* Every lane has its own diode ground, so that a bench can put ripple on one
* lane's ground alone. lane_shift raises lane 0's pin above its diode, for the
* output conductance. The sources of lanes 1 to 7 sit at the pins, on the
* reference's side of the route, so that they read the pin current alone.
.param lane_shift=0 ground_ac=0
VLANE lane_pin lane {lane_shift}
XMLANE lane lane ground0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND0 ground0 0 DC 0 AC {ground_ac}
CROUTE IOUT 0 0.5p

* Lane 0 shorted to VSSA or left open
* The defaults leave the lane as it is. Lane 0's own route stays on its pin,
* so an open lane still loads the pin with it.
.param lane0_short=1e15 lane0_series=1m
RSHORT0 IOUT 0 {lane0_short}
RSERIES0 IOUT lane_pin {lane0_series}
VLANE1 IOUT1 lane1 0
XMLANE1 lane1 lane1 ground1 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND1 ground1 0 0
CROUTE1 lane1 0 0.5p
VLANE2 IOUT2 lane2 0
XMLANE2 lane2 lane2 ground2 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND2 ground2 0 0
CROUTE2 lane2 0 0.5p
VLANE3 IOUT3 lane3 0
XMLANE3 lane3 lane3 ground3 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND3 ground3 0 0
CROUTE3 lane3 0 0.5p
VLANE4 IOUT4 lane4 0
XMLANE4 lane4 lane4 ground4 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND4 ground4 0 0
CROUTE4 lane4 0 0.5p
VLANE5 IOUT5 lane5 0
XMLANE5 lane5 lane5 ground5 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND5 ground5 0 0
CROUTE5 lane5 0 0.5p
VLANE6 IOUT6 lane6 0
XMLANE6 lane6 lane6 ground6 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND6 ground6 0 0
CROUTE6 lane6 0 0.5p
VLANE7 IOUT7 lane7 0
XMLANE7 lane7 lane7 ground7 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VGROUND7 ground7 0 0
CROUTE7 lane7 0 0.5p

* Lane enables, all on unless a bench says otherwise
* The enables follow VCCD as it comes up. ENk of lanes 1 to 7 flips at tflipk
* and flips back at tbackk.
.param en0=1 en1=1 en2=1 en3=1 en4=1 en5=1 en6=1 en7=1
.param tflip1=1 tback1=2 tflip2=1 tback2=2 tflip3=1 tback3=2 tflip4=1 tback4=2
.param tflip5=1 tback5=2 tflip6=1 tback6=2 tflip7=1 tback7=2
VEN0 en0_pin 0 DC {vccd*en0} PWL(-1n {held*vccd*en0} {tvccd} {held*vccd*en0} {tvccd+tramp} {vccd*en0})
REN0 en0_pin EN0 1k
VEN1 en1_pin 0 DC {vccd*en1} PWL(-1n {held*vccd*en1} {tvccd} {held*vccd*en1} {tvccd+tramp} {vccd*en1}
+ {tflip1} {vccd*en1} {tflip1+1n} {vccd*(1-en1)} {tback1} {vccd*(1-en1)} {tback1+1n} {vccd*en1})
REN1 en1_pin EN1 1k
VEN2 en2_pin 0 DC {vccd*en2} PWL(-1n {held*vccd*en2} {tvccd} {held*vccd*en2} {tvccd+tramp} {vccd*en2}
+ {tflip2} {vccd*en2} {tflip2+1n} {vccd*(1-en2)} {tback2} {vccd*(1-en2)} {tback2+1n} {vccd*en2})
REN2 en2_pin EN2 1k
VEN3 en3_pin 0 DC {vccd*en3} PWL(-1n {held*vccd*en3} {tvccd} {held*vccd*en3} {tvccd+tramp} {vccd*en3}
+ {tflip3} {vccd*en3} {tflip3+1n} {vccd*(1-en3)} {tback3} {vccd*(1-en3)} {tback3+1n} {vccd*en3})
REN3 en3_pin EN3 1k
VEN4 en4_pin 0 DC {vccd*en4} PWL(-1n {held*vccd*en4} {tvccd} {held*vccd*en4} {tvccd+tramp} {vccd*en4}
+ {tflip4} {vccd*en4} {tflip4+1n} {vccd*(1-en4)} {tback4} {vccd*(1-en4)} {tback4+1n} {vccd*en4})
REN4 en4_pin EN4 1k
VEN5 en5_pin 0 DC {vccd*en5} PWL(-1n {held*vccd*en5} {tvccd} {held*vccd*en5} {tvccd+tramp} {vccd*en5}
+ {tflip5} {vccd*en5} {tflip5+1n} {vccd*(1-en5)} {tback5} {vccd*(1-en5)} {tback5+1n} {vccd*en5})
REN5 en5_pin EN5 1k
VEN6 en6_pin 0 DC {vccd*en6} PWL(-1n {held*vccd*en6} {tvccd} {held*vccd*en6} {tvccd+tramp} {vccd*en6}
+ {tflip6} {vccd*en6} {tflip6+1n} {vccd*(1-en6)} {tback6} {vccd*(1-en6)} {tback6+1n} {vccd*en6})
REN6 en6_pin EN6 1k
VEN7 en7_pin 0 DC {vccd*en7} PWL(-1n {held*vccd*en7} {tvccd} {held*vccd*en7} {tvccd+tramp} {vccd*en7}
+ {tflip7} {vccd*en7} {tflip7+1n} {vccd*(1-en7)} {tback7} {vccd*(1-en7)} {tback7+1n} {vccd*en7})
REN7 en7_pin EN7 1k
