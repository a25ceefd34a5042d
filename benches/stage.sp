* Supply rejection of the output stage fed by the schematic core
.include cells/bias_core.spice
.include cells/ossira.spice
.include benches/lane.inc
* Device under test
XDUT VDDA 0 VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ossira
.include benches/rejection.inc
.end
