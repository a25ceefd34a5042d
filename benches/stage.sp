* Supply rejection of the output stage fed by the schematic core
.include cells/bias_core.spice
.include cells/ossira.spice
.include benches/lane.inc
.include benches/rejection.inc
.end
