* Supply rejection at 1 MHz, both ranges
.include cells/ossira.spice
.include benches/lane.inc

.control
set num_threads=1

* Seed every operating point from a ramp transient
* Without this, a failed .op falls back on a 10 us transient that a
* self-biased core need not survive, and nothing in the figures shows it.
optran 0 0 0 100n 100u 10u
alterparam supply_ac=1

* 20 uA range
reset
op
let iop = i(vlane)
set iop_20 = "$&iop"
ac lin 1 1meg 1meg
let rejection = -20*log10(mag(v(iout)))
set rejection_20 = "$&rejection"
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let differ = 100*abs($iop_20/itran - 1)
set differ_20 = "$&differ"
set itran_20 = "$&itran"

* 5 uA range
alterparam rng=1
reset
op
let iop = i(vlane)
set iop_5 = "$&iop"
ac lin 1 1meg 1meg
let rejection = -20*log10(mag(v(iout)))
set rejection_5 = "$&rejection"
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let differ = 100*abs($iop_5/itran - 1)
set differ_5 = "$&differ"
set itran_5 = "$&itran"

* Report, and void the run where .op and the ramp disagree
echo "iout_op_20u = $iop_20"
echo "iout_tran_20u = $itran_20"
echo "op_differ_20u_pct = $differ_20"
echo "iout_op_5u = $iop_5"
echo "iout_tran_5u = $itran_5"
echo "op_differ_5u_pct = $differ_5"
echo "rejection_20u_db = $rejection_20"
echo "rejection_5u_db = $rejection_5"
let worst = $rejection_20
if $rejection_5 < worst
  let worst = $rejection_5
end
echo "rejection_1mhz_db = $&worst"
if $differ_20 > 0.1 or $differ_5 > 0.1
  echo "error: the operating point differs from the ramp transient"
  print the_operating_point_differs_from_the_ramp
end
.endc
.end
