* Bias cores with start-up
.include ptat_core.spice
.include ctat_core.spice
.include startup.spice

.subckt bias_core VDDA VSSA pg_p pc_p pg_c pc_c
XPTAT VDDA VSSA pg_p pc_p kick_p r1_top r1_bottom ptat_core
XCTAT VDDA VSSA pg_c pc_c kick_c r2_top ctat_core
XSTART VDDA VSSA pg_p pg_c kick_p kick_c startup
.ends bias_core
