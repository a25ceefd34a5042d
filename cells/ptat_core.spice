* PTAT bootstrap core
* R1's ends are ports so that a bench reaches them by the same name on the
* schematic and on the extracted bias_core.
.subckt ptat_core VDDA VSSA pg pc kick r1_top r1_bottom

* Diode side main units, L = 8 for copy matching and output resistance
XMPD1 sd pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD2 sd pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD3 sd pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD4 sd pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Diode side cascodes, short so that VSG sits below the main device
XMCD1 pg pc sd VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCD2 pg pc sd VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCD3 pg pc sd VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCD4 pg pc sd VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sooch bias resistor Rb, 10 units for about 0.3 V across the main devices
XRB1 pg rb1 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB2 rb1 rb2 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB3 rb2 rb3 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB4 rb3 rb4 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB5 rb4 rb5 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB6 rb5 rb6 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB7 rb6 rb7 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB8 rb7 rb8 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB9 rb8 rb9 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB10 rb9 pc VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5

* NMOS pair, wide for near weak inversion and low loop gain, L at the 20 um bin limit
XMN2 pc kick r1_top VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XMN1 kick kick q1 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58

* R1, two units
XR1A r1_top r1_mid VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR1B r1_mid r1_bottom VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5

* Q2, eight units
XQ2A VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSSA VSSA r1_bottom sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q1, one unit
XQ1 VSSA VSSA q1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Output side main units
XMPO1 so pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO2 so pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO3 so pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO4 so pg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output side cascodes
XMCO1 kick pc so VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO2 kick pc so VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO3 kick pc so VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO4 kick pc so VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cascode gate bypass to VDDA
* pc follows VDDA but has 0.2 to 0.35 pF to VSSA (the drain of XMN2, which
* nears triode at 3.0 V, and the cascode gates of the copies). That
* capacitance's ripple current flows through Rb into the diode, and the loop
* amplifies it. 2.5 pF shunts part of it to VDDA. The PTAT loop is the
* slower to start, so a larger bypass here costs ramp time: 5 pF added
* 5 us at slow and 105 C, where 2.5 pF adds 2 us.
XCPC pc VDDA sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Ripple cancellation into the top of R1
* This MIM feeds the loop a ripple current of the opposite sign to the one
* that pc draws. It is sized between the corners, because the NMOS drain's
* share grows as its headroom shrinks: larger over-cancels at fast, smaller
* leaves the trough at slow_lowres.
XCR r1_top VDDA sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

.ends ptat_core
