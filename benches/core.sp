* Bias core start-up on a 10 us supply ramp
.include cells/ossira.spice
.include cells/sum_mirror.spice
.include cells/trim_dac.spice
.include cells/level_shifter.spice
.include benches/lane.inc

.control
set num_threads=1

* Ramp and settle
tran 50n 60u
let vr1 = v(xdut.xcore.r1_top) - v(xdut.xcore.r1_bottom)
let vr2 = v(xdut.xcore.r2_top)
let vr1_end = -1
let vr2_end = -1
meas tran vr1_end avg vr1 from=55u to=60u
meas tran vr2_end avg vr2 from=55u to=60u

* Both cores must have started: VT ln(8) across R1 and VEB across R2
echo "ptat_end_v = $&vr1_end"
echo "ctat_end_v = $&vr2_end"
if vr1_end < 0.03 or vr2_end < 0.4
  echo "error: a core did not start"
  print a_core_did_not_start
end

* Find the last exit from the 1% band, from the ramp start
let ptat_error = abs(vr1/vr1_end - 1)
let ctat_error = abs(vr2/vr2_end - 1)
let t_ptat = -1
let t_ctat = -1
meas tran t_ptat when ptat_error=0.01 cross=last
meas tran t_ctat when ctat_error=0.01 cross=last
if t_ptat < 0 or t_ctat < 0
  echo "error: a settling time was not found"
  print a_settling_time_was_not_found
end
let ptat_us = t_ptat*1e6
let ctat_us = t_ctat*1e6
let settle = ptat_us
if ctat_us > ptat_us
  let settle = ctat_us
end
echo "ptat_settle_us = $&ptat_us"
echo "ctat_settle_us = $&ctat_us"
echo "settle_us = $&settle"
.endc
.end
