* Output current noise, 10 kHz to 10 MHz
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ossira

* Output current as a voltage, 1 V per A
HSENSE inoise 0 VLANE 1

.control
set num_threads=1

* Seed the operating point from a ramp transient
* optran 0 0 0 skips the Newton, gmin and source stepping attempts, so each
* operating point until the next reset is the end of a 10 us supply ramp held
* to 40 us, and the log shows "Transient op finished successfully". Gear
* integration is needed there, because trapezoidal ringing leaves the last
* step of that transient 0.2% to 0.7% off the settled current. reset clears
* both settings.
alterparam held=1
reset
option method=gear
optran 0 0 0 100n 40u 10u
op
let iout_op = i(vlane)
set seeded = $curplot

* Integrate the output noise
* noise finds its operating point by the same seeded transient.
noise v(inoise) VDDA dec 20 10k 10meg
setplot
let total = onoise_total
let rms_pct = 100*total/20e-6
let rms_na = total*1e9
set rms_pct = "$&rms_pct"
set rms_na = "$&rms_na"

* Compare with a ramp transient from zero
alterparam held=0
reset
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let iout_op = {$seeded}.iout_op
let differ = 100*abs(iout_op/itran - 1)
echo "iout_op = $&iout_op"
echo "iout_tran = $&itran"
echo "op_differ_pct = $&differ"
echo "rms_na = $rms_na"
echo "rms_pct = $rms_pct"
if differ > 0.1
  echo "error: the operating point differs from the ramp transient"
  print the_operating_point_differs_from_the_ramp
end
.endc
.end
