* Supply rejection, both ranges, codes 0, +31 and -31
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set per_decade = 40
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

    * Ramp the supplies and pins, then settle
    alterparam held = 0
    reset
    option method=gear
    optran 0 0 0 1u 100u 0
    tran 100n 60u
    meas tran itran avg i(vlane) from=55u to=60u
    set itran = "$&itran"

    * Take the operating point from a transient alone, sources held
    * reset restores the default ladder of Newton, gmin and source stepping,
    * so optran must follow every reset. Fields 1 to 3 at 0 drop all three
    * rungs, and the post script fails the run on any sign of them in this
    * log. The transient op reads each source at time zero, so held=1 keeps
    * the supplies and pins at their final levels there. Gear integration is
    * needed because trapezoidal steps leave a ringing capacitor current in
    * the last point, up to 0.9% of IOUT at slow.
    alterparam held = 1
    reset
    option method=gear
    optran 0 0 0 1u 100u 0

    * Operating point and ripple from 1 kHz to 100 MHz, each after a 100 us start from 0 V
    op
    let iop = i(vlane)
    set iop = "$&iop"
    ac dec $per_decade 1k 100meg
    let rejection = -20*log10(mag(v(iout)))
    wrdata rejection_rng{$rng}_code{$code}.txt rejection

    * Take the 1 MHz point of the sweep
    * The sweep replaces a lone 1 MHz analysis, because a second ac would take
    * a fourth operating point per case. Its grid reaches 1 MHz to a few
    * parts in 1e15, and a grid that misses it voids the run.
    let at = $per_decade*log10(1meg/1k)
    set at = "$&at"
    let found = real(frequency[$at])
    if abs(found/1meg - 1) > 1e-9
      print the_sweep_misses_1mhz
    end
    let rejection_1mhz = rejection[$at]
    set rejection = "$&rejection_1mhz"

    echo "case rng=$rng code=$code iout_op=$iop iout_tran=$itran rejection_db=$rejection"
  end
end
.endc
