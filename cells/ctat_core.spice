* CTAT bootstrap core
* The top of R2 is a port so that a bench reaches it by the same name on the
* schematic and on the extracted bias_core.
.subckt ctat_core VDDA VSSA pg pc kick r2_top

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

* Sooch bias resistor Rb, 12 units for about 0.3 V across the main devices
XRB1 pg rb1 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB2 rb1 rb2 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB3 rb2 rb3 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB4 rb3 rb4 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB5 rb4 rb5 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB6 rb5 rb6 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB7 rb6 rb7 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB8 rb7 rb8 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB9 rb8 rb9 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB10 rb9 rb10 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB11 rb10 rb11 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XRB12 rb11 pc VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5

* NMOS pair, wide for near weak inversion and low loop gain, L at the 20 um bin limit
XMN2 pc kick r2_top VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XMN1 kick kick q3 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58

* R2, series string of 32 units
XR2_1 r2_top r2_1 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_2 r2_1 r2_2 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_3 r2_2 r2_3 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_4 r2_3 r2_4 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_5 r2_4 r2_5 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_6 r2_5 r2_6 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_7 r2_6 r2_7 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_8 r2_7 r2_8 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_9 r2_8 r2_9 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_10 r2_9 r2_10 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_11 r2_10 r2_11 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_12 r2_11 r2_12 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_13 r2_12 r2_13 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_14 r2_13 r2_14 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_15 r2_14 r2_15 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_16 r2_15 r2_16 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_17 r2_16 r2_17 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_18 r2_17 r2_18 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_19 r2_18 r2_19 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_20 r2_19 r2_20 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_21 r2_20 r2_21 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_22 r2_21 r2_22 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_23 r2_22 r2_23 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_24 r2_23 r2_24 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_25 r2_24 r2_25 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_26 r2_25 r2_26 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_27 r2_26 r2_27 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_28 r2_27 r2_28 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_29 r2_28 r2_29 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_30 r2_29 r2_30 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_31 r2_30 r2_31 VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5
XR2_32 r2_31 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=19.5

* Q3, one unit
XQ3 VSSA VSSA q3 sky130_fd_pr__pnp_05v5_W3p40L3p40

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
* amplifies it. 7 pF shunts most of it to VDDA in the band and adds about
* 4 us to the core's start-up at slow and 105 C.
XCPC pc VDDA sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* Ripple cancellation into the top of R2
* This MIM feeds the loop a ripple current of the opposite sign to the one
* that pc draws. It is sized between the corners, because the NMOS drain's
* share grows as its headroom shrinks: larger over-cancels at fast, smaller
* leaves the trough at slow_lowres.
XCR r2_top VDDA sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ends ctat_core
