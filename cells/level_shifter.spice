* VCCD to VDDA level shifter

.subckt level_shifter VDDA VCCD VSSA in out out_n

* Input inverter on VCCD
* The PMOS sits in an n-well of its own tied to VCCD, so that no junction joins
* VCCD to VDDA and either supply may come up first.
XINP in_n in VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN in_n in VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull-downs, (W/L)n at least 12 (W/L)p to win at VCCD 1.62 V against VDDA 3.6 V
XPDN out_n in VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD out in_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cross-coupled loads
* out is pulled up by the weaker device, so out_n wins the race at power-up
XPUN out_n out VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU out out_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-up skew towards out = 0
* Without VCCD neither pull-down conducts. The keeper clamps out once out_n passes an NMOS threshold, and the MIM cap lifts out_n with VDDA before any PMOS turns on.
XKEEP out out_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSKEW VDDA out_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends level_shifter
