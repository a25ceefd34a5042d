* Output current noise, 10 kHz to 10 MHz
.include cells/ossira.spice
.include benches/lane.inc

* Output current as a voltage, 1 V per A
HSENSE inoise 0 VLANE 1

.control
set num_threads=1

* Seed the operating point from a ramp transient
optran 0 0 0 100n 100u 10u
reset
op
let iop = i(vlane)
set iop_20 = "$&iop"

* Integrate the output noise
noise v(inoise) VDDA dec 20 10k 10meg
setplot
let total = onoise_total
let rms_pct = 100*total/20e-6
let rms_na = total*1e9
set rms_pct = "$&rms_pct"
set rms_na = "$&rms_na"

* Compare with the ramp transient
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let differ = 100*abs($iop_20/itran - 1)
echo "iout_op = $iop_20"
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
