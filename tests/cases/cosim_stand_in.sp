* Stand-ins for the reference and the lane device
* Hand-written. Every enabled lane sources 20 uA at code 000000 in the 20 uA
* range. A step is 1.25% and the low range divides by 4.2, so the
* co-simulation bench reads a step count and a ratio that differ from a
* correct part's. A lane whose enable floats leaves its current undefined, and
* ngspice stops on a singular matrix.
.subckt ossira VDDA VSSA VCCD IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7
+ RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0

* Lane current in uA as a voltage
BLEVEL level VSSA V = 20
+ * (1 + 0.0125 * (1 - 2*u(v(TRIM5) - v(VCCD)/2))
+ * (16*u(v(TRIM4) - v(VCCD)/2) + 8*u(v(TRIM3) - v(VCCD)/2) + 4*u(v(TRIM2) - v(VCCD)/2)
+ + 2*u(v(TRIM1) - v(VCCD)/2) + u(v(TRIM0) - v(VCCD)/2)))
+ / (1 + 3.2*u(v(RANGE) - v(VCCD)/2))

* Lanes, each on with its enable
BOUT0 VDDA IOUT0 I = 1e-6 * v(level) * u(v(EN0) - v(VCCD)/2)
BOUT1 VDDA IOUT1 I = 1e-6 * v(level) * u(v(EN1) - v(VCCD)/2)
BOUT2 VDDA IOUT2 I = 1e-6 * v(level) * u(v(EN2) - v(VCCD)/2)
BOUT3 VDDA IOUT3 I = 1e-6 * v(level) * u(v(EN3) - v(VCCD)/2)
BOUT4 VDDA IOUT4 I = 1e-6 * v(level) * u(v(EN4) - v(VCCD)/2)
BOUT5 VDDA IOUT5 I = 1e-6 * v(level) * u(v(EN5) - v(VCCD)/2)
BOUT6 VDDA IOUT6 I = 1e-6 * v(level) * u(v(EN6) - v(VCCD)/2)
BOUT7 VDDA IOUT7 I = 1e-6 * v(level) * u(v(EN7) - v(VCCD)/2)
.ends ossira

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
RDIODE d s 10k
.ends sky130_fd_pr__nfet_g5v0d10v5
