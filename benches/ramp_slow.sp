* Settling after a 1 ms supply ramp
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Ramp and settle
alterparam tramp=1m
alterparam tpin=1m
reset

* Let the step grow to 5 us along the slow ramp
* The print step alone would hold it to 500 ns over the whole millisecond.
tran 500n 1.06m 0 5u
let iout = i(vlane)
let vr1 = v(xdut.xcore.r1_top) - v(xdut.xcore.r1_bottom)
let vr2 = v(xdut.xcore.r2_top)
meas tran iout_end avg iout from=1.055m to=1.06m
meas tran vr1_end_v avg vr1 from=1.055m to=1.06m
meas tran vr2_end_v avg vr2 from=1.055m to=1.06m
set ramp = $curplot

* Write the output for the settling figure
set wr_singlescale
set wr_vecnames
wrdata settle.txt iout

* Ramp again with lane 0 alone enabled
* A chip may use fewer lanes, so lane 0 must settle the same way alone, and
* every disabled lane must stay off from the start of the ramp.
alterparam en1=0
alterparam en2=0
alterparam en3=0
alterparam en4=0
alterparam en5=0
alterparam en6=0
alterparam en7=0
reset
tran 500n 1.06m 0 5u
let iout = i(vlane)
wrdata settle_alone.txt iout
let off = vecmax(abs(i(vlane1)))
let lane = vecmax(abs(i(vlane2)))
if lane > off
  let off = lane
end
let lane = vecmax(abs(i(vlane3)))
if lane > off
  let off = lane
end
let lane = vecmax(abs(i(vlane4)))
if lane > off
  let off = lane
end
let lane = vecmax(abs(i(vlane5)))
if lane > off
  let off = lane
end
let lane = vecmax(abs(i(vlane6)))
if lane > off
  let off = lane
end
let lane = vecmax(abs(i(vlane7)))
if lane > off
  let off = lane
end
let off_ua = off*1e6
echo "lane_off_power_up_ua = $&off_ua"

* Enable every lane again for the sweep below
alterparam en1=1
alterparam en2=1
alterparam en3=1
alterparam en4=1
alterparam en5=1
alterparam en6=1
alterparam en7=1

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
let sweep_vr1 = v(xdut.xcore.r1_top)[$at] - v(xdut.xcore.r1_bottom)[$at]
let sweep_vr2 = v(xdut.xcore.r2_top)[$at]
let iout_end = {$ramp}.iout_end
let vr1_end = {$ramp}.vr1_end_v
let vr2_end = {$ramp}.vr2_end_v
let differ_out = 100*abs(iout_end/sweep_iout - 1)
let differ_ptat = 100*abs(vr1_end/sweep_vr1 - 1)
let differ_ctat = 100*abs(vr2_end/sweep_vr2 - 1)
echo "sweep_differ_out_pct = $&differ_out"
echo "sweep_differ_ptat_pct = $&differ_ptat"
echo "sweep_differ_ctat_pct = $&differ_ctat"
if differ_out > 1 or differ_ptat > 1 or differ_ctat > 1
  echo "error: the ramp ends away from the sweep state"
  print the_ramp_ends_away_from_the_sweep_state
end
.endc
.end
