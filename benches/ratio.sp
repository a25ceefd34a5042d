* Range ratio at code +16
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Raise the output by 16 steps
* The ratio must hold at a trimmed code, where the DAC legs join pout ahead
* of the output units.
alterparam b4=1

* Settle in the 20 uA range, then flip RANGE and settle in the 5 uA range
* One transient serves both ranges of the same sample: a range flip moves
* only the steering cascodes' gates, and IOUT is back within 1% in well under
* 1 us (range toggle rows), so 12 us after the flip it has settled.
* A 500 ns print step lets ngspice take larger steps once IOUT has settled;
* the ratio agrees with a 100 ns step to 1e-5% at tt.
alterparam ttoggle=60u
reset
tran 500n 72u
meas tran i20 avg i(vlane) from=55u to=60u
meas tran i5 avg i(vlane) from=67u to=72u
set range_20u = $curplot

* Compare the ranges
* Both currents stay vectors, because a string keeps only six digits.
let i20 = {$range_20u}.i20
let i20_ua = i20*1e6
let i5_ua = i5*1e6
let error = 100*(4*i5/i20 - 1)
echo "i20_ua = $&i20_ua"
echo "i5_ua = $&i5_ua"
echo "error_pct = $&error"
.endc
.end
