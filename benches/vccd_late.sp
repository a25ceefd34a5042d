* Late logic supply
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Settle with both supplies together, at code 0 and at code +1
* The gate line's VSG follows the pout diode's current alone, with or without
* a lane enabled, so the step between the two runs turns a VSG into trim steps.
tran 200n 40u
meas tran normal avg i(vlane) from=35u to=40u
let vsg = v(vdda) - v(xdut.gate)
meas tran vsg_normal avg vsg from=35u to=40u
set together = $curplot
alterparam b0=1
reset
tran 200n 40u
meas tran raised avg i(vlane) from=35u to=40u
let vsg = v(vdda) - v(xdut.gate)
meas tran vsg_raised avg vsg from=35u to=40u
set stepped = $curplot

* Hold VCCD at 0 V for 50 us after VDDA, then ramp it
* Without VCCD every enable shifter rests at 0, so every lane is off; the
* trim shifters' state shows on the gate line.
alterparam b0=0
alterparam tvccd=60u
reset
tran 200n 90u
meas tran lane1_before avg i(vlane1) from=55u to=60u
meas tran lane2_before avg i(vlane2) from=55u to=60u
meas tran lane3_before avg i(vlane3) from=55u to=60u
meas tran lane4_before avg i(vlane4) from=55u to=60u
meas tran lane5_before avg i(vlane5) from=55u to=60u
meas tran lane6_before avg i(vlane6) from=55u to=60u
meas tran lane7_before avg i(vlane7) from=55u to=60u
let vsg = v(vdda) - v(xdut.gate)
meas tran vsg_before avg vsg from=55u to=60u
meas tran after avg i(vlane) from=85u to=90u
meas tran vccd_before_v avg v(vccd) from=55u to=60u

* Compare both with the normal code-0 current
* The pins sit at 0 V throughout, so a trim shifter that rests at 1 without
* VCCD shows before as a trim step on the gate line, and any shifter left at
* 1 shows after as a trim step or a range change on IOUT.
let normal = {$together}.normal
let normal_ua = normal*1e6
let step_pct = 100*({$stepped}.raised/normal - 1)
let vsg_step = {$stepped}.vsg_raised - {$together}.vsg_normal
let vsg_step_mv = vsg_step*1e3
let before_pct = step_pct*(vsg_before - {$together}.vsg_normal)/vsg_step
* Lanes 1 to 7 are read at their pins, on the reference's side of the route,
* so that a diode's own discharge after power-up is left out; lane 0's source
* sits on the diode's side.
let lane_before = abs(lane1_before)
if abs(lane2_before) > lane_before
  let lane_before = abs(lane2_before)
end
if abs(lane3_before) > lane_before
  let lane_before = abs(lane3_before)
end
if abs(lane4_before) > lane_before
  let lane_before = abs(lane4_before)
end
if abs(lane5_before) > lane_before
  let lane_before = abs(lane5_before)
end
if abs(lane6_before) > lane_before
  let lane_before = abs(lane6_before)
end
if abs(lane7_before) > lane_before
  let lane_before = abs(lane7_before)
end
let lane_before_na = lane_before*1e9
let after_pct = 100*(after/normal - 1)
echo "normal_ua = $&normal_ua"
echo "step_pct = $&step_pct"
echo "vsg_step_mv = $&vsg_step_mv"
echo "before_pct = $&before_pct"
echo "lane_before_na = $&lane_before_na"
echo "after_pct = $&after_pct"
.endc
.end
