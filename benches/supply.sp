* Supply currents at code 0 in both ranges, one lane and eight lanes
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Enable lane 0 alone, as a reference that serves one lane
alterparam en1=0
alterparam en2=0
alterparam en3=0
alterparam en4=0
alterparam en5=0
alterparam en6=0
alterparam en7=0
reset

* Read both supplies at the end of a 60 us ramp transient, 20 uA range
* A disabled lane's IOUT is read at its pin, on the reference's side of the
* route, so that the diode's own discharge after power-up is left out.
tran 100n 60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran iccd avg i(vccd) from=55u to=60u
meas tran iout avg i(vlane) from=55u to=60u
meas tran off1 avg i(vlane1) from=55u to=60u
meas tran off2 avg i(vlane2) from=55u to=60u
meas tran off3 avg i(vlane3) from=55u to=60u
meas tran off4 avg i(vlane4) from=55u to=60u
meas tran off5 avg i(vlane5) from=55u to=60u
meas tran off6 avg i(vlane6) from=55u to=60u
meas tran off7 avg i(vlane7) from=55u to=60u
let off_20u = abs(off1)
if abs(off2) > off_20u
  let off_20u = abs(off2)
end
if abs(off3) > off_20u
  let off_20u = abs(off3)
end
if abs(off4) > off_20u
  let off_20u = abs(off4)
end
if abs(off5) > off_20u
  let off_20u = abs(off5)
end
if abs(off6) > off_20u
  let off_20u = abs(off6)
end
if abs(off7) > off_20u
  let off_20u = abs(off7)
end
let idd_ua = -idd*1e6
let iccd_ua = -iccd*1e6
let iout_ua = iout*1e6
let off_na = off_20u*1e9
echo "idd_ua = $&idd_ua"
echo "iccd_ua = $&iccd_ua"
echo "iout_ua = $&iout_ua"
echo "off_20u_na = $&off_na"

* Again in the 5 uA range
alterparam rng=1
reset
tran 100n 60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran iccd avg i(vccd) from=55u to=60u
meas tran iout avg i(vlane) from=55u to=60u
meas tran off1 avg i(vlane1) from=55u to=60u
meas tran off2 avg i(vlane2) from=55u to=60u
meas tran off3 avg i(vlane3) from=55u to=60u
meas tran off4 avg i(vlane4) from=55u to=60u
meas tran off5 avg i(vlane5) from=55u to=60u
meas tran off6 avg i(vlane6) from=55u to=60u
meas tran off7 avg i(vlane7) from=55u to=60u
let off_5u = abs(off1)
if abs(off2) > off_5u
  let off_5u = abs(off2)
end
if abs(off3) > off_5u
  let off_5u = abs(off3)
end
if abs(off4) > off_5u
  let off_5u = abs(off4)
end
if abs(off5) > off_5u
  let off_5u = abs(off5)
end
if abs(off6) > off_5u
  let off_5u = abs(off6)
end
if abs(off7) > off_5u
  let off_5u = abs(off7)
end
let idd_ua = -idd*1e6
let iccd_ua = -iccd*1e6
let iout_ua = iout*1e6
let off_na = off_5u*1e9
echo "idd_5u_ua = $&idd_ua"
echo "iccd_5u_ua = $&iccd_ua"
echo "iout_5u_ua = $&iout_ua"
echo "off_5u_na = $&off_na"

* Enable all eight lanes, 20 uA range
* The overhead is the VDDA current less the eight IOUTs.
alterparam en1=1
alterparam en2=1
alterparam en3=1
alterparam en4=1
alterparam en5=1
alterparam en6=1
alterparam en7=1
alterparam rng=0
reset
tran 100n 60u
let lanes = i(vlane) + i(vlane1) + i(vlane2) + i(vlane3) + i(vlane4) + i(vlane5) + i(vlane6) + i(vlane7)
meas tran idd avg i(vdda) from=55u to=60u
meas tran iout avg lanes from=55u to=60u
let idd_ua = -idd*1e6
let overhead_ua = (-idd - iout)*1e6
echo "idd_eight_ua = $&idd_ua"
echo "overhead_eight_ua = $&overhead_ua"

* Again in the 5 uA range
alterparam rng=1
reset
tran 100n 60u
let lanes = i(vlane) + i(vlane1) + i(vlane2) + i(vlane3) + i(vlane4) + i(vlane5) + i(vlane6) + i(vlane7)
meas tran idd avg i(vdda) from=55u to=60u
meas tran iout avg lanes from=55u to=60u
let idd_ua = -idd*1e6
let overhead_ua = (-idd - iout)*1e6
echo "idd_eight_5u_ua = $&idd_ua"
echo "overhead_eight_5u_ua = $&overhead_ua"
.endc
.end
