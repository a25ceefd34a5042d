* Ossira bias current reference
.subckt ossira VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Bias cores and start-up, one drawn cell
XCORE VDDA VSSA pg_p pc_p pg_c pc_c bias_core

* Summing mirror, trim DAC and level shifters, one drawn cell
XOUT VDDA VSSA VCCD pg_p pc_p pg_c pc_c IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ gate pout nsum nsum_c s s_n t4 t4_n t3 t3_n t2 t2_n t1 t1_n t0 t0_n range_hv range_hv_n output_stage

* Estimated wire loads between the cells (core gate lines of about 100 um)
CWPGP pg_p VSSA 10f
CWPCP pc_p VSSA 10f
CWPGC pg_c VSSA 10f
CWPCC pc_c VSSA 10f
.ends ossira
