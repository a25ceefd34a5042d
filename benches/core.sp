* Bias core start-up on a 10 us supply ramp
.include cells/ossira.spice
.include cells/output_stage.spice
.include cells/lane_array.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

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

* Write both core resistor voltages for the settling figures
set wr_singlescale
set wr_vecnames
wrdata settle.txt vr1 vr2
.endc
.end
