* Summing and output mirror
.subckt sum_mirror VDDA VSSA pg_p pc_p pg_c pc_c nsum nsum_c pout pout_c gate

* Core gate line filters
* Each core's gate line reaches its copies through a long poly resistor, and
* the copies' own Cgs (about 0.9 pF, to VDDA) holds the far end to VDDA at
* 1 MHz. A MIM there slowed the PTAT start-up by 4 us at slow, so none is
* added. The CTAT line, whose copies carry most of the ripple near 400 kHz,
* takes 800 kOhm; the PTAT line gains nothing past 400 kOhm.
* The body terminals go to VDDA because the resistors sit over an n-well
* tied to VDDA, which keeps their parasitic capacitance off VSSA.
XRGP pg_p pg_p_filtered VDDA sky130_fd_pr__res_high_po w=0.35 l=400
XRGC pg_c pg_c_filtered VDDA sky130_fd_pr__res_high_po w=0.35 l=800

* PTAT weight a1, in quarters of a core device
XMP1 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP6 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP7 ptat_mid pg_p_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC1 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC2 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC3 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC4 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC5 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC6 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC7 nsum_c pc_p ptat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CTAT weight a2, in quarters of a core device
XMC1 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC5 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC6 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC7 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC8 ctat_mid pg_c_filtered VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC1 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC2 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC3 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC4 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC5 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC6 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC7 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCC8 nsum_c pc_c ctat_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nsum diode, self-biased cascode
* The DAC's NMOS unit (W=1 L=16) is exactly 1/100 of this device, so a step is 1% of Isum.
XRN1 nsum_c nsum_bias VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRN2 nsum_bias nsum VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XMNC nsum nsum_c nsum_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=2 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMN nsum_mid nsum VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=16 ad=29.0 as=29.0 pd=200.58 ps=200.58

* nsum leg into the pout diode
XMLC pout_c nsum_c leg_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=2 ad=29.0 as=29.0 pd=200.58 ps=200.58
XML leg_mid nsum VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=100 L=16 ad=29.0 as=29.0 pd=200.58 ps=200.58

* pout diode, four lane units wide
* One lane's four units in one diode, so the pout diode and every lane mirror 1:1.
* The DAC legs join at pout, above the bias resistors, so the cascode bias sees Isum alone.
XMD1 pdiode_mid pout VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD2 pdiode_mid pout VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD3 pdiode_mid pout VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD4 pdiode_mid pout VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDC1 pout pout_c pdiode_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDC2 pout pout_c pdiode_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDC3 pout pout_c pdiode_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDC4 pout pout_c pdiode_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pout_c bias, six units (about 27 kOhm, 0.54 V at 20 uA), so that the pout
* diode and every lane unit stand about 0.2 V further from triode than with
* four: with four, their output conductance made the mirror's gain move with
* the current, and the summing weights moved 0.105% at fast between half and
* full current. Eight units moved them 0.101% at slow_lowres.
XRP1 pout pout_bias1 VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRP2 pout_bias1 pout_bias2 VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRP3 pout_bias2 pout_bias3 VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRP4 pout_bias3 pout_bias4 VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRP5 pout_bias4 pout_bias5 VSSA sky130_fd_pr__res_high_po w=1.41 l=20
XRP6 pout_bias5 pout_c VSSA sky130_fd_pr__res_high_po w=1.41 l=20

* Output gate line filter
* Each enabled lane brings its own share of the filter resistance (in
* lane_array) along with its units' gate load, so Rf here is only the part
* that holds the line with no lane enabled, about 0.85 MOhm in 34 units.
* With all eight shares in parallel the line sees about 13 kOhm plus the pout
* diode's 1/gm (12 to 16 kOhm), which must stay above VSG / (3.5 Isum),
* 27.2 kOhm at slow, or the line slews at start-up. Cf sets the time
* constant with few lanes: 3.8 pF puts lane 0 alone near 0.8 us at tt,
* while eight lanes (about 31 pF in all) stay within 0.9 us at slow.
XRF pout gate VDDA sky130_fd_pr__res_high_po w=0.35 l=850
XCF gate VDDA sky130_fd_pr__cap_mim_m3_1 w=41 l=41

.ends sum_mirror
