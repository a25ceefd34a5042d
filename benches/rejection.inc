* Supply rejection over the enable sets, both ranges and codes 0, +31 and -31
* The deck that includes this sets enabled_lanes in a .control section of its
* own, as the lane counts to run: 1 enables lane 0 alone, 8 every lane. Lane 0
* is read in every case.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set per_decade = 40
alterparam supply_ac=1

* Void the run where the including deck names no enable sets
if $?enabled_lanes = 0
  print enabled_lanes_is_not_set
end

foreach lanes $enabled_lanes

  * Enable lanes 0 to lanes-1 and disable the others
  foreach lane 1 2 3 4 5 6 7
    set on = 0
    if $lane < $lanes
      set on = 1
    end
    alterparam en{$lane} = $on
  end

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
      * The 500 ns print step also bounds the internal step. The ramp and the
      * start take smaller steps of their own, and the 55 to 60 us average
      * agrees with a 100 ns step to seven digits at tt in about a fifth less
      * time. Lanes 1 to 7 are read too, so that the post script can check
      * that every lane is on or off as the enable set says.
      alterparam held = 0
      reset
      option method=gear
      optran 0 0 0 1u 100u 0
      tran 500n 60u
      meas tran itran avg i(vlane) from=55u to=60u
      set itran = "$&itran"
      let others = i(vlane1) + i(vlane2) + i(vlane3) + i(vlane4) + i(vlane5) + i(vlane6) + i(vlane7)
      meas tran iothers avg others from=55u to=60u
      set iothers = "$&iothers"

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

      * Ripple from 1 kHz to 100 MHz, after a 100 us start from 0 V
      * keepopinfo stores the sweep's own operating point as the plot before
      * it, so IOUT there is read without a second transient op.
      option keepopinfo
      ac dec $per_decade 1k 100meg
      let rejection = -20*log10(mag(v(iout)))
      wrdata rejection_lanes{$lanes}_rng{$rng}_code{$code}.txt rejection
      set sweep = $curplot
      setplot previous
      let iop = i(vlane)
      if length(iop) ne 1
        print the_sweep_keeps_no_operating_point
      end
      set iop = "$&iop"
      setplot $sweep

      * Take the 1 MHz point of the sweep
      * The sweep replaces a lone 1 MHz analysis, because a second ac would take
      * a third operating point per case. Its grid reaches 1 MHz to a few
      * parts in 1e15, and a grid that misses it voids the run.
      let at = $per_decade*log10(1meg/1k)
      set at = "$&at"
      let found = real(frequency[$at])
      if abs(found/1meg - 1) > 1e-9
        print the_sweep_misses_1mhz
      end
      let rejection_1mhz = rejection[$at]
      set rejection = "$&rejection_1mhz"

      echo "case lanes=$lanes rng=$rng code=$code iout_op=$iop iout_tran=$itran iout_others=$iothers rejection_db=$rejection"
    end
  end
end
.endc
