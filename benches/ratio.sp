* Range ratio at code 0
.include cells/ossira.spice
.include benches/lane.inc

.control
set num_threads=1

* Settle in the 20 uA range
tran 100n 60u
meas tran i20 avg i(vlane) from=55u to=60u
set i20 = "$&i20"

* Settle in the 5 uA range
alterparam rng=1
reset
tran 100n 60u
meas tran i5 avg i(vlane) from=55u to=60u

let i20_ua = $i20*1e6
let i5_ua = i5*1e6
let error = 100*(4*i5/$i20 - 1)
echo "i20_ua = $&i20_ua"
echo "i5_ua = $&i5_ua"
echo "error_pct = $&error"
.endc
.end
