* Lane 7 disabled and enabled while lane 0 runs
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Disable lane 7 at 40 us and enable it again at 70 us
alterparam tflip7=40u
alterparam tback7=70u
reset

* Integrate with Gear, as in the range toggle bench
option method=gear
tran 100n 100u

* Write the pin, lane 0 and lane 7 for the figures
let pin = v(en7)
let iout = i(vlane)
let lane7 = i(vlane7)
set wr_singlescale
set wr_vecnames
wrdata lane_enable.txt pin iout lane7

* The same with lanes 6 and 7, then 4 to 7, switched together
alterparam tflip6=40u
alterparam tback6=70u
reset
option method=gear
tran 100n 100u
let pin = v(en7)
let iout = i(vlane)
let lane7 = i(vlane7)
wrdata lane_enable_2.txt pin iout lane7
alterparam tflip5=40u
alterparam tback5=70u
alterparam tflip4=40u
alterparam tback4=70u
reset
option method=gear
tran 100n 100u
let pin = v(en7)
let iout = i(vlane)
let lane7 = i(vlane7)
wrdata lane_enable_4.txt pin iout lane7
.endc
.end
