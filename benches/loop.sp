* Loop gain of both bootstrap cores
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

* Probe currents into the kick nets
* A current i pushed into kick returns around the loop as i T/(1-T)
* through R1 (or R2), so T = H/(1+H) with H the returned current over i.
.param ac_ptat=1 ac_ctat=0 ac_gate=0
IPROBE_P 0 xdut.xcore.kick_p DC 0 AC {ac_ptat}
IPROBE_C 0 xdut.xcore.kick_c DC 0 AC {ac_ctat}

* Probe current into the output gate line
* The line sees Rf and the pout diode at low frequency and the lane units'
* gate capacitance above its pole, so its impedance gives tau and C_gate.
IPROBE_G 0 xdut.gate DC 0 AC {ac_gate}

* Replica of the core resistor unit, to read R1 and R2 at this corner
VREPLICA replica 0 1
XREPLICA replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=19.5

.control
set num_threads=1

* Seed the operating point from a ramp transient
* optran 0 0 0 skips the Newton, gmin and source stepping attempts, so each
* operating point until the next reset is the end of a 10 us supply ramp held
* to 40 us, and the log shows "Transient op finished successfully". Gear
* integration is needed there, because trapezoidal ringing leaves the last
* step of that transient 0.2% to 0.7% off the settled current. reset clears
* both settings, so they are given again after each reset.
alterparam held=1
reset
option method=gear
optran 0 0 0 100n 40u 10u
op
let iout_op = i(vlane)
let unit = -1/i(vreplica)
set seeded = $curplot

* PTAT loop, R1 of two units
ac dec 20 1 1g
let returned = (v(xdut.xcore.r1_top) - v(xdut.xcore.r1_bottom))/(2*{$seeded}.unit)
let gain = returned/(1 + returned)
let ptat_peak = vecmax(db(gain))
set ptat_plot = $curplot

* CTAT loop, R2 of 32 units
alterparam ac_ptat=0
alterparam ac_ctat=1
reset
option method=gear
optran 0 0 0 100n 40u 10u
ac dec 20 1 1g
let returned = v(xdut.xcore.r2_top)/(32*{$seeded}.unit)
let gain = returned/(1 + returned)
let ctat_peak = vecmax(db(gain))
set ctat_plot = $curplot

* Output gate line, with all eight lanes enabled
alterparam ac_ctat=0
alterparam ac_gate=1
reset
option method=gear
optran 0 0 0 100n 40u 10u
op
let gate_vsg = v(vdda) - v(xdut.gate)
set gate_op = $curplot
ac dec 40 1k 1g
let zgate = mag(v(xdut.gate))
let znorm = zgate/zgate[0]
meas ac gate_pole when znorm=0.70710678 fall=1
let gate_r = zgate[0]
set gate_plot = $curplot

* Output gate line, with lane 0 alone enabled
* Disabled lanes leave the line with their share of the filter resistance,
* so its capacitance falls and its resistance rises together here.
alterparam en1=0
alterparam en2=0
alterparam en3=0
alterparam en4=0
alterparam en5=0
alterparam en6=0
alterparam en7=0
reset
option method=gear
optran 0 0 0 100n 40u 10u
op
let gate_vsg = v(vdda) - v(xdut.gate)
let iout_alone = i(vlane)
set alone_op = $curplot
ac dec 40 1k 1g
let zgate = mag(v(xdut.gate))
let znorm = zgate/zgate[0]
meas ac gate_pole when znorm=0.70710678 fall=1
let gate_r = zgate[0]
set alone_plot = $curplot
alterparam en1=1
alterparam en2=1
alterparam en3=1
alterparam en4=1
alterparam en5=1
alterparam en6=1
alterparam en7=1

* Compare with a ramp transient from zero
alterparam held=0
reset
tran 100n 60u
meas tran itran avg i(vlane) from=55u to=60u
let iout_op = {$seeded}.iout_op
let r_unit = {$seeded}.unit
let ptat_peak = {$ptat_plot}.ptat_peak
let ctat_peak = {$ctat_plot}.ctat_peak
let differ = 100*abs(iout_op/itran - 1)
echo "iout_op = $&iout_op"
echo "iout_tran = $&itran"
echo "op_differ_pct = $&differ"
echo "r_unit_ohm = $&r_unit"
echo "ptat_peak_db = $&ptat_peak"
echo "ctat_peak_db = $&ctat_peak"

* Gate line: tau, C_gate, and the slew bound C_gate VSG <= 3.5 Isum tau
let gate_tau = 1/(2*pi*{$gate_plot}.gate_pole)
let gate_cap = gate_tau/{$gate_plot}.gate_r
let gate_vsg = {$gate_op}.gate_vsg
let gate_tau_us = gate_tau*1e6
let gate_cap_pf = gate_cap*1e12
let gate_r_kohm = {$gate_plot}.gate_r/1e3
let gate_slew_ratio = gate_cap*gate_vsg/(3.5*iout_op*gate_tau)
echo "gate_tau_us = $&gate_tau_us"
echo "gate_cap_pf = $&gate_cap_pf"
echo "gate_r_kohm = $&gate_r_kohm"
echo "gate_vsg_v = $&gate_vsg"
echo "gate_slew_ratio = $&gate_slew_ratio"

* The same with lane 0 alone
let alone_tau = 1/(2*pi*{$alone_plot}.gate_pole)
let alone_cap = alone_tau/{$alone_plot}.gate_r
let alone_vsg = {$alone_op}.gate_vsg
let alone_iout = {$alone_op}.iout_alone
let gate_tau_alone_us = alone_tau*1e6
let gate_cap_alone_pf = alone_cap*1e12
let gate_slew_ratio_alone = alone_cap*alone_vsg/(3.5*alone_iout*alone_tau)
echo "gate_tau_alone_us = $&gate_tau_alone_us"
echo "gate_cap_alone_pf = $&gate_cap_alone_pf"
echo "gate_slew_ratio_alone = $&gate_slew_ratio_alone"
if differ > 0.1
  echo "error: the operating point differs from the ramp transient"
  print the_operating_point_differs_from_the_ramp
end
.endc
.end
