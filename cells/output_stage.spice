* Output stage: summing mirror, trim DAC and pin level shifters
* The gate line, pout, nsum and the shifted code lines are ports, so that a
* bench reaches them by the same name on the schematic and on the extraction.
.include sum_mirror.spice
.include trim_dac.spice
.include level_shifter.spice

.subckt output_stage VDDA VSSA VCCD pg_p pc_p pg_c pc_c RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ gate pout pout_c nsum nsum_c s s_n t4 t4_n t3 t3_n t2 t2_n t1 t1_n t0 t0_n range_hv range_hv_n

* Weighted sum, pout diode and gate line
XSUM VDDA VSSA pg_p pc_p pg_c pc_c nsum nsum_c pout pout_c gate sum_mirror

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
.ends output_stage
