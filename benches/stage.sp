* Supply rejection of the output stage fed by the schematic core
.include cells/bias_core.spice
.include cells/lane_array.spice
.include cells/ossira.spice
.include benches/lane.inc
* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

* All eight lanes enabled
.control
set enabled_lanes = ( 8 )
.endc
.include benches/rejection.inc
.end
