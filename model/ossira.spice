* Ossira model with the reference's pins
* Load the compiled model with pre_osdi, and give a card named ossira_fitted
* (written by the model bench into its run folder, one for each corner).
.subckt ossira VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
NMODEL VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ossira_fitted
.ends ossira
