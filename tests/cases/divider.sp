* Divider for the ngspice process tests
.param top=1k
V1 in 0 2
R1 in out {top}
R2 out 0 1k
.end
