* Settling after a 1 ms supply ramp
.include cells/ossira.spice
.include benches/lane.inc

.control
set num_threads=1

* Ramp and settle
alterparam tramp=1m
alterparam tpin=1m
reset
tran 500n 1.06m
let iout = i(vlane)
let iptat = v(xdut.xcore.r1_top) - v(xdut.xcore.r1_bottom)
let ictat = v(xdut.xcore.r2_top)
meas tran iout_end avg iout from=1.055m to=1.06m
meas tran iptat_end avg iptat from=1.055m to=1.06m
meas tran ictat_end avg ictat from=1.055m to=1.06m

* Find the last exit from the 1% band after the ramp
let iout_error = abs(iout/iout_end - 1)
meas tran t_out when iout_error=0.01 cross=last
let settle = t_out*1e6 - 1000
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"

set iout_end = "$&iout_end"
set iptat_end = "$&iptat_end"
set ictat_end = "$&ictat_end"

* Compare with the temperature sweep at this corner
* A core that failed to start would still settle, so its end state is held
* to the sweep, which starts from an operating point at -40 C.
reset
dc temp -40 105 5
let at = ($temp + 40)/5
if at <> floor(at)
  print the_bench_temperature_is_off_the_sweep_grid
end
set at = "$&at"
let sweep_iout = i(vlane)[$at]
let sweep_iptat = v(xdut.xcore.r1_top)[$at] - v(xdut.xcore.r1_bottom)[$at]
let sweep_ictat = v(xdut.xcore.r2_top)[$at]
let differ_out = 100*abs($iout_end/sweep_iout - 1)
let differ_ptat = 100*abs($iptat_end/sweep_iptat - 1)
let differ_ctat = 100*abs($ictat_end/sweep_ictat - 1)
echo "sweep_differ_out_pct = $&differ_out"
echo "sweep_differ_ptat_pct = $&differ_ptat"
echo "sweep_differ_ctat_pct = $&differ_ctat"
if differ_out > 1 or differ_ptat > 1 or differ_ctat > 1
  echo "error: the ramp ends away from the sweep state"
  print the_ramp_ends_away_from_the_sweep_state
end
.endc
.end
