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

* Write the pin and lane 0 for the figures
let pin = v(en7)
let iout = i(vlane)
let lane7 = i(vlane7)
set wr_singlescale
set wr_vecnames
wrdata lane_enable.txt pin iout lane7
.endc
.end
