* Ossira bias current reference
.subckt ossira VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Bias cores and start-up, one drawn cell
XCORE VDDA VSSA pg_p pc_p pg_c pc_c bias_core

* Weighted sum and output
XSUM VDDA VSSA pg_p pc_p pg_c pc_c nsum nsum_c pout range_hv range_hv_n IOUT sum_mirror

* Trim DAC
XDAC VDDA VSSA nsum nsum_c pout t4 t3 t2 t1 t0 t4_n t3_n t2_n t1_n t0_n s s_n trim_dac

* Pin level shifters
XLS5 VDDA VCCD VSSA TRIM5 s s_n level_shifter
XLS4 VDDA VCCD VSSA TRIM4 t4 t4_n level_shifter
XLS3 VDDA VCCD VSSA TRIM3 t3 t3_n level_shifter
XLS2 VDDA VCCD VSSA TRIM2 t2 t2_n level_shifter
XLS1 VDDA VCCD VSSA TRIM1 t1 t1_n level_shifter
XLS0 VDDA VCCD VSSA TRIM0 t0 t0_n level_shifter
* SPICE names ignore case, so the shifted pair must not be called range.
XLSR VDDA VCCD VSSA RANGE range_hv range_hv_n level_shifter

* Estimated wire loads (trim and range lines of 200 um each)
CW1 s VSSA 20f
CW2 s_n VSSA 20f
CW3 t4 VSSA 20f
CW4 t4_n VSSA 20f
CW5 t3 VSSA 20f
CW6 t3_n VSSA 20f
CW7 t2 VSSA 20f
CW8 t2_n VSSA 20f
CW9 t1 VSSA 20f
CW10 t1_n VSSA 20f
CW11 t0 VSSA 20f
CW12 t0_n VSSA 20f
CW13 range_hv VSSA 20f
CW14 range_hv_n VSSA 20f
.ends ossira
