* Late logic supply
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Settle with both supplies together
tran 200n 40u
meas tran normal avg i(vlane) from=35u to=40u
set together = $curplot

* Hold VCCD at 0 V for 50 us after VDDA, then ramp it
alterparam tvccd=60u
reset
tran 200n 90u
meas tran before avg i(vlane) from=55u to=60u
meas tran after avg i(vlane) from=85u to=90u
meas tran vccd_before_v avg v(vccd) from=55u to=60u

* Compare both with the normal code-0 current
* The pins sit at 0 V throughout, so a shifter that rests at 1 without VCCD
* shows here as a trim step or a range change.
let normal = {$together}.normal
let normal_ua = normal*1e6
let before_pct = 100*(before/normal - 1)
let after_pct = 100*(after/normal - 1)
echo "normal_ua = $&normal_ua"
echo "before_pct = $&before_pct"
echo "after_pct = $&after_pct"
.endc
.end
