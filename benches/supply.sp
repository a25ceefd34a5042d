* Supply currents at code 0 in both ranges
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Read both supplies at the end of a 60 us ramp transient, 20 uA range
tran 100n 60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran iccd avg i(vccd) from=55u to=60u
meas tran iout avg i(vlane) from=55u to=60u
let idd_ua = -idd*1e6
let iccd_ua = -iccd*1e6
let iout_ua = iout*1e6
echo "idd_ua = $&idd_ua"
echo "iccd_ua = $&iccd_ua"
echo "iout_ua = $&iout_ua"

* Again in the 5 uA range
alterparam rng=1
reset
tran 100n 60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran iccd avg i(vccd) from=55u to=60u
meas tran iout avg i(vlane) from=55u to=60u
let idd_ua = -idd*1e6
let iccd_ua = -iccd*1e6
let iout_ua = iout*1e6
echo "idd_5u_ua = $&idd_ua"
echo "iccd_5u_ua = $&iccd_ua"
echo "iout_5u_ua = $&iout_ua"
.endc
.end
