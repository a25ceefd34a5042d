* Stand-ins for the reference and the lane device
* Hand-written. The reference sources 20 uA at code 000000 in the 20 uA range.
* A step is 1.25% and the low range divides by 4.2, so the co-simulation bench
* reads a step count and a ratio that differ from a correct part's.
.subckt ossira VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
BOUT VDDA IOUT I = {20u}
+ * (1 + 0.0125 * (1 - 2*u(v(TRIM5) - v(VCCD)/2))
+ * (16*u(v(TRIM4) - v(VCCD)/2) + 8*u(v(TRIM3) - v(VCCD)/2) + 4*u(v(TRIM2) - v(VCCD)/2)
+ + 2*u(v(TRIM1) - v(VCCD)/2) + u(v(TRIM0) - v(VCCD)/2)))
+ / (1 + 3.2*u(v(RANGE) - v(VCCD)/2))
.ends ossira

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
RDIODE d s 10k
.ends sky130_fd_pr__nfet_g5v0d10v5
