* Lanes 1 to 7 disabled and enabled together while lane 0 runs
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Write EN1 to EN7 at 40 us and again at 70 us, as one write of the EN bus
alterparam tflip1=40u
alterparam tback1=70u
alterparam tflip2=40u
alterparam tback2=70u
alterparam tflip3=40u
alterparam tback3=70u
alterparam tflip4=40u
alterparam tback4=70u
alterparam tflip5=40u
alterparam tback5=70u
alterparam tflip6=40u
alterparam tback6=70u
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
.endc
.end
