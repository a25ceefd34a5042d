* Range toggle while running
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Flip RANGE to 5 uA at 30 us and back at 50 us
alterparam ttoggle=30u
alterparam treturn=50u
reset

* Integrate with Gear
* Trapezoidal ringing leaves IOUT alternating by 0.2% from point to point in
* the 5 uA range, and it does not die out.
option method=gear
tran 100n 70u

* Write the pin and the output for the figures
let pin = v(range)
let iout = i(vlane)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt pin iout
.endc
.end
