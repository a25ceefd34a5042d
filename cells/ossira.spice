* Ossira bias current reference, eight lanes
.subckt ossira VDDA VSSA VCCD IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7
+ RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0

* Bias cores and start-up, one drawn cell
XCORE VDDA VSSA pg_p pc_p pg_c pc_c bias_core

* Summing mirror, trim DAC, pout diode and level shifters, one drawn cell
XOUT VDDA VSSA VCCD pg_p pc_p pg_c pc_c RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ gate pout pout_c nsum nsum_c s s_n t4 t4_n t3 t3_n t2 t2_n t1 t1_n t0 t0_n range_hv range_hv_n output_stage

* Eight lane legs with their enables
XLANES VDDA VSSA VCCD gate pout pout_c range_hv range_hv_n EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 lane_array

* Estimated wire loads between the cells (core gate lines of about 100 um)
CWPGP pg_p VSSA 10f
CWPCP pc_p VSSA 10f
CWPGC pg_c VSSA 10f
CWPCC pc_c VSSA 10f

* Gate line and pout into the lane array, about 200 um each over a VDDA shield
* Both follow VDDA, and with few lanes enabled the gate line is a high
* impedance, so wiring to VSSA there passes supply ripple to every lane.
CWGATE gate VDDA 20f
CWPOUT pout VDDA 20f

* Cascode bias and range lines into the lane array, about 200 um each
CWPOUTC pout_c VSSA 20f
CWRANGE range_hv VSSA 20f
CWRANGEN range_hv_n VSSA 20f

* IOUT routes, each about 300 um to VSSA with a VSSA track between neighbours
CWIOUT0 IOUT0 VSSA 30f
CWIOUT1 IOUT1 VSSA 30f
CWIOUT2 IOUT2 VSSA 30f
CWIOUT3 IOUT3 VSSA 30f
CWIOUT4 IOUT4 VSSA 30f
CWIOUT5 IOUT5 VSSA 30f
CWIOUT6 IOUT6 VSSA 30f
CWIOUT7 IOUT7 VSSA 30f
CWX01 IOUT0 IOUT1 1f
CWX12 IOUT1 IOUT2 1f
CWX23 IOUT2 IOUT3 1f
CWX34 IOUT3 IOUT4 1f
CWX45 IOUT4 IOUT5 1f
CWX56 IOUT5 IOUT6 1f
CWX67 IOUT6 IOUT7 1f
.ends ossira
