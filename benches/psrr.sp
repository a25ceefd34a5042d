* Supply rejection of the whole reference
.include cells/ossira.spice
.include benches/lane.inc
.include benches/rejection.inc
.end
