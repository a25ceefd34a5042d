* Trim DAC

.subckt trim_dac VDDA VSSA nsum nsum_c pout t4 t3 t2 t1 t0 t4_n t3_n t2_n t1_n t0_n s s_n

* pref feeder, Isum/2 from nsum
* Use one wide device here, because it tracks the W=100 nsum device exactly while a W=1 unit carries 12% to 28% less per micron.
XFEED feed_mid nsum VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=50 L=16 ad=14.5 as=14.5 pd=100.58 ps=100.58
XFEEDC pref_c nsum_c feed_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pref cascode bias
* about 57 kOhm, for 0.12 V or more over VDSAT on the pref units
XRPREF pref pref_c VSSA sky130_fd_pr__res_high_po w=0.35 l=56

* pref diode cascode
* Every PMOS cascode is L=4 or longer. At L=2 the kit's impact-ionisation model loses up to 6% of the drain current to the n-well at the fast corner.
XPREFC pref pref_c pref_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=50 L=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pref diode, 50 units
* Repeat one W=1 L=20 unit everywhere, because a wide PMOS carries about 20% more per micron. L=20 keeps the units in strong inversion for matching.
XPREF00 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF01 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF02 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF03 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF04 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF05 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF06 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF07 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF08 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF09 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF10 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF11 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF12 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF13 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF14 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF15 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF16 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF17 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF18 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF19 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF20 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF21 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF22 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF23 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF24 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF25 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF26 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF27 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF28 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF29 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF30 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF31 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF32 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF33 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF34 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF35 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF36 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF37 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF38 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF39 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF40 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF41 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF42 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF43 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF44 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF45 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF46 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF47 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF48 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF49 pref_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nref feeder, 16 PMOS units
XNFEEDC nref pref_c nfeed_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNFEED00 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED01 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED02 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED03 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED04 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED05 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED06 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED07 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED08 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED09 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED10 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED11 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED12 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED13 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED14 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFEED15 nfeed_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nref diode, 16 NMOS units
* The sink units mirror this local diode of W=1 units rather than nsum, because a W=1 L=16 unit carries 12% to 28% less than 1/100 of the W=100 nsum device.
XNREFC nref nsum_c nref_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNREF00 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF01 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF02 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF03 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF04 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF05 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF06 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF07 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF08 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF09 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF10 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF11 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF12 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF13 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF14 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF15 nref_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source leg, bit 0
* W=2 L=8 cascode, because a W=1 PMOS shows the impact-ionisation loss even at L=4
* Source switches are W=1, the least gate held at 0 V next to pout.
XSRC0_00 src0_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC0C src0_cas pref_c src0_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRC0T src0_sw t0_n src0_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC0S pout s_n src0_sw VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source leg, bit 1
XSRC1_00 src1_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC1_01 src1_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC1C src1_cas pref_c src1_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRC1T src1_sw t1_n src1_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC1S pout s_n src1_sw VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source leg, bit 2
XSRC2_00 src2_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC2_01 src2_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC2_02 src2_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC2_03 src2_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC2C src2_cas pref_c src2_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRC2T src2_sw t2_n src2_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC2S pout s_n src2_sw VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source leg, bit 3
XSRC3_00 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_01 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_02 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_03 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_04 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_05 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_06 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3_07 src3_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3C src3_cas pref_c src3_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC3T src3_sw t3_n src3_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC3S pout s_n src3_sw VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source leg, bit 4
XSRC4_00 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_01 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_02 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_03 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_04 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_05 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_06 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_07 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_08 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_09 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_10 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_11 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_12 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_13 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_14 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4_15 src4_mid pref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4C src4_cas pref_c src4_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSRC4T src4_sw t4_n src4_cas VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRC4S pout s_n src4_sw VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sink leg, bit 0
* Sink switches are NMOS, driven to VDDA when on, so their channel charge is tied to VDDA and not to VSSA.
* PMOS switches held at 0 V tied their gate capacitance from pout to VSSA, which cost 6 dB of rejection at code +31.
* The legs carry at most 16% of Isum, so W=4 leaves them fully on at slow (pout near 1.5 V, 3.0 V, -40 C).
XSNK0_00 snk0_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK0C snk0_cas nsum_c snk0_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK0S snk0_cas s_n snk0_sw VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK0T snk0_sw t0 pout VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink leg, bit 1
XSNK1_00 snk1_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK1_01 snk1_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK1C snk1_cas nsum_c snk1_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNK1S snk1_cas s_n snk1_sw VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK1T snk1_sw t1 pout VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink leg, bit 2
XSNK2_00 snk2_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK2_01 snk2_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK2_02 snk2_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK2_03 snk2_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK2C snk2_cas nsum_c snk2_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK2S snk2_cas s_n snk2_sw VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK2T snk2_sw t2 pout VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink leg, bit 3
XSNK3_00 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_01 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_02 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_03 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_04 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_05 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_06 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3_07 snk3_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3C snk3_cas nsum_c snk3_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNK3S snk3_cas s_n snk3_sw VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK3T snk3_sw t3 pout VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink leg, bit 4
XSNK4_00 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_01 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_02 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_03 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_04 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_05 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_06 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_07 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_08 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_09 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_10 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_11 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_12 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_13 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_14 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4_15 snk4_mid nref VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK4C snk4_cas nsum_c snk4_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSNK4S snk4_cas s_n snk4_sw VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK4T snk4_sw t4 pout VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trim_dac
