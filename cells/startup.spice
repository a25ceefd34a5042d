* Start-up for both cores
.subckt startup VDDA VSSA pg_p pg_c kick_p kick_c

* PTAT leg

* Sense copy, one core unit
XMS_p sense_p pg_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense resistor, 33 units, release near 35% of the core current
XRS_p_1 sense_p rs_p_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_2 rs_p_1 rs_p_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_3 rs_p_2 rs_p_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_4 rs_p_3 rs_p_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_5 rs_p_4 rs_p_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_6 rs_p_5 rs_p_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_7 rs_p_6 rs_p_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_8 rs_p_7 rs_p_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_9 rs_p_8 rs_p_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_10 rs_p_9 rs_p_10 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_11 rs_p_10 rs_p_11 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_12 rs_p_11 rs_p_12 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_13 rs_p_12 rs_p_13 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_14 rs_p_13 rs_p_14 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_15 rs_p_14 rs_p_15 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_16 rs_p_15 rs_p_16 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_17 rs_p_16 rs_p_17 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_18 rs_p_17 rs_p_18 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_19 rs_p_18 rs_p_19 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_20 rs_p_19 rs_p_20 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_21 rs_p_20 rs_p_21 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_22 rs_p_21 rs_p_22 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_23 rs_p_22 rs_p_23 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_24 rs_p_23 rs_p_24 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_25 rs_p_24 rs_p_25 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_26 rs_p_25 rs_p_26 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_27 rs_p_26 rs_p_27 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_28 rs_p_27 rs_p_28 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_29 rs_p_28 rs_p_29 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_30 rs_p_29 rs_p_30 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_31 rs_p_30 rs_p_31 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_32 rs_p_31 rs_p_32 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_p_33 rs_p_32 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* Release device
XMR_p gate_p sense_p VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Weak pull-up, about 0.25 uA
XMU_p_1 pu_p_1 VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_p_2 pu_p_2 VSSA pu_p_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_p_3 pu_p_3 VSSA pu_p_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_p_4 pu_p_4 VSSA pu_p_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_p_5 pu_p_5 VSSA pu_p_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_p_6 gate_p VSSA pu_p_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Inverter driving the injection gate
XMIP_p inj_p gate_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_p inj_p gate_p VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injection into kick
* A PMOS injects here because an NMOS follower cannot lift kick to VGS + VEB at 3.0 V and -40 C.
XMJ_p kick_p inj_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT leg

* Sense copy, one core unit
XMS_c sense_c pg_c VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense resistor, 38 units, release near 35% of the core current
XRS_c_1 sense_c rs_c_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_2 rs_c_1 rs_c_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_3 rs_c_2 rs_c_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_4 rs_c_3 rs_c_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_5 rs_c_4 rs_c_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_6 rs_c_5 rs_c_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_7 rs_c_6 rs_c_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_8 rs_c_7 rs_c_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_9 rs_c_8 rs_c_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_10 rs_c_9 rs_c_10 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_11 rs_c_10 rs_c_11 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_12 rs_c_11 rs_c_12 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_13 rs_c_12 rs_c_13 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_14 rs_c_13 rs_c_14 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_15 rs_c_14 rs_c_15 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_16 rs_c_15 rs_c_16 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_17 rs_c_16 rs_c_17 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_18 rs_c_17 rs_c_18 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_19 rs_c_18 rs_c_19 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_20 rs_c_19 rs_c_20 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_21 rs_c_20 rs_c_21 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_22 rs_c_21 rs_c_22 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_23 rs_c_22 rs_c_23 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_24 rs_c_23 rs_c_24 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_25 rs_c_24 rs_c_25 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_26 rs_c_25 rs_c_26 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_27 rs_c_26 rs_c_27 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_28 rs_c_27 rs_c_28 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_29 rs_c_28 rs_c_29 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_30 rs_c_29 rs_c_30 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_31 rs_c_30 rs_c_31 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_32 rs_c_31 rs_c_32 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_33 rs_c_32 rs_c_33 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_34 rs_c_33 rs_c_34 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_35 rs_c_34 rs_c_35 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_36 rs_c_35 rs_c_36 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_37 rs_c_36 rs_c_37 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRS_c_38 rs_c_37 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* Release device
XMR_c gate_c sense_c VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Weak pull-up, about 0.25 uA
XMU_c_1 pu_c_1 VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_c_2 pu_c_2 VSSA pu_c_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_c_3 pu_c_3 VSSA pu_c_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_c_4 pu_c_4 VSSA pu_c_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_c_5 pu_c_5 VSSA pu_c_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU_c_6 gate_c VSSA pu_c_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Inverter driving the injection gate
XMIP_c inj_c gate_c VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_c inj_c gate_c VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injection into kick
XMJ_c kick_c inj_c VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends startup
