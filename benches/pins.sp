* Output compliance, output resistance and TRIM and RANGE input thresholds
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Seed the operating point from a ramp transient
* optran 0 0 0 skips the Newton, gmin and source stepping attempts, so the
* operating point is the end of a 10 us supply ramp held to 40 us. The
* figures below come from transients, and the post holds the 20 uA ramp to
* this operating point.
alterparam held=1
reset
option method=gear
optran 0 0 0 100n 40u 10u
op
let iout_op = i(vlane)
let pin_op = v(iout)
let lane_v = v(lane)
let vdda_v = v(vdda)
let vccd_v = v(vccd)
let below = -lane_v
let above = vdda_v - lane_v
set iout_op = "$&iout_op"
set pin_op = "$&pin_op"
set below = "$&below"
set above = "$&above"
set vdda_v = "$&vdda_v"
set vccd_v = "$&vccd_v"

* Ramp the IOUT pin from 0 V to VDDA in each range, 16 mV/us at 3.3 V, after the reference has settled
* The route's 0.5 pF takes 8 nA at this rate, so its current is written too
* and the post adds it back. A DC sweep needs gmin stepping at nearly every
* point, which is far slower than these transients.
alterparam held=0
reset
save all @croute[i]
alter @vlane[pwl] = [ 0 0 40u 0 60u $below 260u $above ]
tran 200n 260u
wrdata compliance_20u.txt v(iout) i(vlane) @croute[i]
alterparam rng=1
reset
save all @croute[i]
alter @vlane[pwl] = [ 0 0 40u 0 60u $below 260u $above ]
tran 200n 260u
wrdata compliance_5u.txt v(iout) i(vlane) @croute[i]

* Ramp TRIM4 and RANGE up and down together, 9 mV/us at 1.8 V, after the reference has settled
* A DC sweep of a pin needs gmin stepping at nearly every point, which is far
* slower than this transient.
alterparam rng=0
reset
alter @vtrim4[pwl] = [ 0 0 50u 0 250u $vccd_v 450u 0 ]
alter @vrange[pwl] = [ 0 0 50u 0 250u $vccd_v 450u 0 ]
tran 200n 450u
wrdata thresholds.txt v(trim4) v(xdut.t4) v(range) v(xdut.range_hv)

* Compare the first operating point with a ramp transient from zero
reset
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let differ = 100*abs($iout_op/itran - 1)
echo "iout_op = $iout_op"
echo "pin_op = $pin_op"
echo "iout_tran = $&itran"
echo "op_differ_pct = $&differ"
echo "vdda_v = $vdda_v"
echo "vccd_v = $vccd_v"
.endc
.end
