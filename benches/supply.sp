* Supply current at code 0, 20 uA range
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ossira

.control
set num_threads=1

* Ramp up and wait
tran 100n 60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran iout avg i(vlane) from=55u to=60u
let idd_ua = -idd*1e6
let iout_ua = iout*1e6
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"
.endc
.end
