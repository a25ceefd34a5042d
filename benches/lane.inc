* Lane, supplies and pins
* The deck that includes this places the device under test on the pins below.

* Bench settings
* rng and b5 to b0 are the RANGE and TRIM pin levels, tramp the supply ramp
* and tpin the time at which the pins take their levels. tvccd delays the
* VCCD ramp, and RANGE flips at ttoggle and flips back at treturn.
.param rng=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param tramp=10u tpin=10u supply_ac=0
.param tvccd=0 ttoggle=1 treturn=2

* Hold every source at its final level from time zero
* ngspice's optran reads each source at time zero, so a seeded operating point
* needs held=1 and takes its supply ramp from optran's own ramp time.
.param held=0

* Supplies
* DC values serve .op, .ac and .noise, and the ramp serves every transient.
* The VCCD wave starts before zero so that tvccd=0 repeats no time point.
VDDA VDDA 0 DC {vdd} PWL(0 {held*vdd} {tramp} {vdd}) AC {supply_ac}
VCCD VCCD 0 DC {vccd} PWL(-1n {held*vccd} {tvccd} {held*vccd} {tvccd+tramp} {vccd})

* Lanes
.include lanes.inc

* Pins driven from VCCD through 1 kOhm with 1 ns edges
VRANGE range_pin 0 DC {vccd*rng} PWL(0 {held*vccd*rng} {tpin} {held*vccd*rng} {tpin+1n} {vccd*rng}
+ {ttoggle} {vccd*rng} {ttoggle+1n} {vccd*(1-rng)} {treturn} {vccd*(1-rng)} {treturn+1n} {vccd*rng})
RRANGE range_pin RANGE 1k
VTRIM5 trim5_pin 0 DC {vccd*b5} PWL(0 {held*vccd*b5} {tpin} {held*vccd*b5} {tpin+1n} {vccd*b5})
RTRIM5 trim5_pin TRIM5 1k
VTRIM4 trim4_pin 0 DC {vccd*b4} PWL(0 {held*vccd*b4} {tpin} {held*vccd*b4} {tpin+1n} {vccd*b4})
RTRIM4 trim4_pin TRIM4 1k
VTRIM3 trim3_pin 0 DC {vccd*b3} PWL(0 {held*vccd*b3} {tpin} {held*vccd*b3} {tpin+1n} {vccd*b3})
RTRIM3 trim3_pin TRIM3 1k
VTRIM2 trim2_pin 0 DC {vccd*b2} PWL(0 {held*vccd*b2} {tpin} {held*vccd*b2} {tpin+1n} {vccd*b2})
RTRIM2 trim2_pin TRIM2 1k
VTRIM1 trim1_pin 0 DC {vccd*b1} PWL(0 {held*vccd*b1} {tpin} {held*vccd*b1} {tpin+1n} {vccd*b1})
RTRIM1 trim1_pin TRIM1 1k
VTRIM0 trim0_pin 0 DC {vccd*b0} PWL(0 {held*vccd*b0} {tpin} {held*vccd*b0} {tpin+1n} {vccd*b0})
RTRIM0 trim0_pin TRIM0 1k
