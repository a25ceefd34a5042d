* Lanes 1 to 7 with lane 0 shorted to VSSA and left open
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

.control
set num_threads=1

* Settle lanes 1 to 7 with lane 0 loaded, then shorted, then open
* Each run is a 60 us ramp transient, read over its last 5 us.
* Case 0 is lane 0 loaded, 1 shorted and 2 open.
foreach fault 0 1 2
  alterparam lane0_short=1e15
  alterparam lane0_series=1m
  if $fault = 1
    alterparam lane0_short=1m
  end
  if $fault = 2
    alterparam lane0_series=1e15
  end
  reset
  tran 100n 60u
  meas tran lane0 avg i(vlane) from=55u to=60u
  meas tran pin0 avg v(iout) from=55u to=60u
  meas tran lane1 avg i(vlane1) from=55u to=60u
  meas tran lane2 avg i(vlane2) from=55u to=60u
  meas tran lane3 avg i(vlane3) from=55u to=60u
  meas tran lane4 avg i(vlane4) from=55u to=60u
  meas tran lane5 avg i(vlane5) from=55u to=60u
  meas tran lane6 avg i(vlane6) from=55u to=60u
  meas tran lane7 avg i(vlane7) from=55u to=60u
  echo "lane 0 in case $fault: pin at $&pin0 V, $&lane0 A into its diode"

  * Keep the loaded currents, then take the largest move from them
  * Vectors stay with the plot of their run, so the loaded currents are
  * carried from run to run as variables.
  if $fault = 0
    set loaded1 = "$&lane1"
    set loaded2 = "$&lane2"
    set loaded3 = "$&lane3"
    set loaded4 = "$&lane4"
    set loaded5 = "$&lane5"
    set loaded6 = "$&lane6"
    set loaded7 = "$&lane7"
  else
    let case = abs(100*(lane1/$loaded1 - 1))
    let move = abs(100*(lane2/$loaded2 - 1))
    let case = case*(case ge move) + move*(case lt move)
    let move = abs(100*(lane3/$loaded3 - 1))
    let case = case*(case ge move) + move*(case lt move)
    let move = abs(100*(lane4/$loaded4 - 1))
    let case = case*(case ge move) + move*(case lt move)
    let move = abs(100*(lane5/$loaded5 - 1))
    let case = case*(case ge move) + move*(case lt move)
    let move = abs(100*(lane6/$loaded6 - 1))
    let case = case*(case ge move) + move*(case lt move)
    let move = abs(100*(lane7/$loaded7 - 1))
    let case = case*(case ge move) + move*(case lt move)
    if $fault = 1
      echo "short_move_pct = $&case"
      set short_move = "$&case"
    else
      echo "open_move_pct = $&case"
      set open_move = "$&case"
    end
  end
end
let moved = $short_move
let other = $open_move
let moved = moved*(moved ge other) + other*(moved lt other)
echo "move_pct = $&moved"
.endc
.end
