* Range toggle while running
.include cells/ossira.spice
.include benches/lane.inc

.control
set num_threads=1

* Flip RANGE to 5 uA at 40 us and back at 70 us
alterparam ttoggle=40u
alterparam treturn=70u
reset
option method=gear
tran 50n 100u

* Write the pin and the output for the figures
let pin = v(range)
let iout = i(vlane)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt pin iout
.endc
.end
