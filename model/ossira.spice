* Ossira model with the reference's pins
* Load the compiled model with pre_osdi, and give a card named ossira_fitted
* (written by the model bench into its run folder, one for each corner).
.subckt ossira VDDA VSSA VCCD IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7
+ RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0

* One model instance a lane
NLANE0 VDDA VSSA VCCD IOUT0 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN0 ossira_fitted
NLANE1 VDDA VSSA VCCD IOUT1 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN1 ossira_fitted
NLANE2 VDDA VSSA VCCD IOUT2 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN2 ossira_fitted
NLANE3 VDDA VSSA VCCD IOUT3 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN3 ossira_fitted
NLANE4 VDDA VSSA VCCD IOUT4 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN4 ossira_fitted
NLANE5 VDDA VSSA VCCD IOUT5 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN5 ossira_fitted
NLANE6 VDDA VSSA VCCD IOUT6 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN6 ossira_fitted
NLANE7 VDDA VSSA VCCD IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 ossira_fitted
.ends ossira
