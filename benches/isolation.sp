* Isolation between lanes
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam ground_ac=1

foreach rng 0 1
  alterparam rng = $rng

  * Ramp the supplies and pins, then settle
  alterparam held = 0
  reset
  option method=gear
  optran 0 0 0 1u 100u 0
  tran 100n 60u
  meas tran itran avg i(vlane) from=55u to=60u
  set itran = "$&itran"

  * Take the operating point from a transient alone, sources held
  * As in the rejection bench, optran follows every reset and the post script
  * fails the run on any sign of gmin or source stepping.
  alterparam held = 1
  reset
  option method=gear
  optran 0 0 0 1u 100u 0
  op
  let iop = i(vlane)
  set iop = "$&iop"

  * Ripple on lane 0's diode ground, read across the other seven diodes
  ac dec 40 1k 100meg
  let isolation = -20*log10(mag(v(lane1)))
  let other = -20*log10(mag(v(lane2)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let other = -20*log10(mag(v(lane3)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let other = -20*log10(mag(v(lane4)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let other = -20*log10(mag(v(lane5)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let other = -20*log10(mag(v(lane6)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let other = -20*log10(mag(v(lane7)))
  let isolation = isolation*(isolation le other) + other*(isolation gt other)
  let own = -20*log10(mag(v(iout)))
  wrdata isolation_rng{$rng}.txt isolation own

  echo "case rng=$rng iout_op=$iop iout_tran=$itran"
end
.endc
.end
