* Supply rejection at 1 MHz, both ranges, codes 0, +31 and -31
.include cells/ossira.spice
.include benches/lane.inc

.control
set num_threads=1
alterparam supply_ac=1

foreach rng 0 1
  foreach code 0 31 -31

    * Set the range and the sign-magnitude code
    set low = 0
    set sign = 0
    if $code > 0
      set low = 1
    end
    if $code < 0
      set low = 1
      set sign = 1
    end
    alterparam rng = $rng
    alterparam b5 = $sign
    alterparam b4 = $low
    alterparam b3 = $low
    alterparam b2 = $low
    alterparam b1 = $low
    alterparam b0 = $low
    reset

    * Take every operating point from a transient alone
    * reset restores the default ladder of Newton, gmin and source stepping,
    * so optran must follow it. Fields 1 to 3 at 0 drop all three rungs, and
    * the post script fails the run on any sign of them in this log. Gear
    * integration is needed because trapezoidal steps leave a ringing
    * capacitor current in the last point, up to 0.9% of IOUT at slow.
    option method=gear
    optran 0 0 0 1u 100u 0

    * Ramp the supplies and pins, then settle
    tran 100n 60u
    meas tran itran avg i(vlane) from=55u to=60u
    set itran = "$&itran"

    * Hold every source at its DC level
    * The transient op evaluates PWL sources at time zero, where the
    * supplies and pins are still at 0 V.
    let level = @vdda[dc]
    set level = "$&level"
    alter @vdda[pwl] = [ 0 $level 1 $level ]
    let level = @vccd[dc]
    set level = "$&level"
    alter @vccd[pwl] = [ 0 $level 1 $level ]
    let level = @vrange[dc]
    set level = "$&level"
    alter @vrange[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim5[dc]
    set level = "$&level"
    alter @vtrim5[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim4[dc]
    set level = "$&level"
    alter @vtrim4[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim3[dc]
    set level = "$&level"
    alter @vtrim3[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim2[dc]
    set level = "$&level"
    alter @vtrim2[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim1[dc]
    set level = "$&level"
    alter @vtrim1[pwl] = [ 0 $level 1 $level ]
    let level = @vtrim0[dc]
    set level = "$&level"
    alter @vtrim0[pwl] = [ 0 $level 1 $level ]

    * Operating point and ripple at 1 MHz, each after a 100 us start from 0 V
    op
    let iop = i(vlane)
    set iop = "$&iop"
    ac lin 1 1meg 1meg
    let rejection = -20*log10(mag(v(iout)))
    set rejection = "$&rejection"

    echo "case rng=$rng code=$code iout_op=$iop iout_tran=$itran rejection_db=$rejection"
  end
end
.endc
.end
