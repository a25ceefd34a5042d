* Stand-in for the reference in its lane, with a known supply attenuation
* Hand-written. VDDA reaches IOUT through R1 into R2 parallel C1, and the
* lane current flows through VLANE into R2. R2 follows the range, and C1 the
* code and the number of lanes enabled, so each case of the rejection bench
* has its own answer.
.param vdd=3.3 vccd=1.8
.param rng=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param en0=1 en1=1 en2=1 en3=1 en4=1 en5=1 en6=1 en7=1
.param tramp=10u tpin=10u supply_ac=0 held=0

* Supplies, as in the lane bench, held at their final levels by held=1
VDDA VDDA 0 DC {vdd} PWL(0 {held*vdd} {tramp} {vdd}) AC {supply_ac}
VCCD VCCD 0 DC {vccd} PWL(0 {held*vccd} {tramp} {vccd})

* Divider and pole
R1 VDDA IOUT 99k
C1 IOUT 0 {159p*(1 + 2*b5 + b0)*(en0 + en1 + en2 + en3 + en4 + en5 + en6 + en7)/8}
VLANE IOUT lane 0
R2 lane 0 {1k*(1 + rng)}

* Pins, each through 1 MOhm into the lane node
* IOUT moves with the pin levels, so an operating point taken with the pins
* at 0 V misses the ramp's value.
VRANGE RANGE 0 DC {vccd*rng} PWL(0 {held*vccd*rng} {tpin} {held*vccd*rng} {tpin+1n} {vccd*rng})
RRANGE RANGE lane 1Meg
VTRIM5 TRIM5 0 DC {vccd*b5} PWL(0 {held*vccd*b5} {tpin} {held*vccd*b5} {tpin+1n} {vccd*b5})
RTRIM5 TRIM5 lane 1Meg
VTRIM4 TRIM4 0 DC {vccd*b4} PWL(0 {held*vccd*b4} {tpin} {held*vccd*b4} {tpin+1n} {vccd*b4})
RTRIM4 TRIM4 lane 1Meg
VTRIM3 TRIM3 0 DC {vccd*b3} PWL(0 {held*vccd*b3} {tpin} {held*vccd*b3} {tpin+1n} {vccd*b3})
RTRIM3 TRIM3 lane 1Meg
VTRIM2 TRIM2 0 DC {vccd*b2} PWL(0 {held*vccd*b2} {tpin} {held*vccd*b2} {tpin+1n} {vccd*b2})
RTRIM2 TRIM2 lane 1Meg
VTRIM1 TRIM1 0 DC {vccd*b1} PWL(0 {held*vccd*b1} {tpin} {held*vccd*b1} {tpin+1n} {vccd*b1})
RTRIM1 TRIM1 lane 1Meg
VTRIM0 TRIM0 0 DC {vccd*b0} PWL(0 {held*vccd*b0} {tpin} {held*vccd*b0} {tpin+1n} {vccd*b0})
RTRIM0 TRIM0 lane 1Meg

* Lanes 1 to 7, each a copy of lane 0's current while it is enabled
FLANE1 0 IOUT1 VLANE {en1}
VLANE1 IOUT1 0 0
FLANE2 0 IOUT2 VLANE {en2}
VLANE2 IOUT2 0 0
FLANE3 0 IOUT3 VLANE {en3}
VLANE3 IOUT3 0 0
FLANE4 0 IOUT4 VLANE {en4}
VLANE4 IOUT4 0 0
FLANE5 0 IOUT5 VLANE {en5}
VLANE5 IOUT5 0 0
FLANE6 0 IOUT6 VLANE {en6}
VLANE6 IOUT6 0 0
FLANE7 0 IOUT7 VLANE {en7}
VLANE7 IOUT7 0 0
