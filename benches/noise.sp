* Output current noise, 10 kHz to 10 MHz, at codes 0, +31 and -31
.include cells/ossira.spice
.include benches/lane.inc

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

* Output current as a voltage, 1 V per A
HSENSE inoise 0 VLANE 1

* Lone copies of the DAC's switches, biased at the pout voltage with no drain-source voltage
* The kit's fully-on nfet_g5v0d10v5 makes negative thermal noise, so the
* switches' noise is bounded from their on-conductance rather than read from
* .noise. These copies share no node with the reference.
VPROBE probe 0 DC 1.5
XPROBEN probe VDDA probe 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XPROBEP probe 0 probe VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
BKELVIN kelvin 0 V=temper+273.15

.control
set num_threads=1

* Bound each on switch as a resistor of its on-resistance
* A noise current across a switch in a cascoded leg reaches pout through a
* divider of at most one, and pout reaches IOUT through the gate filter with
* a gain of at most one in the 20 uA range. So 4kT gds over the band, for
* every switch that is on, bounds what the switches can add.
let band = 10e6 - 10e3
let boltzmann = 1.380649e-23
set worst = 0

foreach index 0 1 2
  if $index = 0
    set case = c0
    set sign = 0
    set magnitude = 0
  end
  if $index = 1
    set case = p31
    set sign = 0
    set magnitude = 1
  end
  if $index = 2
    set case = m31
    set sign = 1
    set magnitude = 1
  end
  alterparam b5 = $sign
  alterparam b4 = $magnitude
  alterparam b3 = $magnitude
  alterparam b2 = $magnitude
  alterparam b1 = $magnitude
  alterparam b0 = $magnitude

  * Seed the operating point from a ramp transient
  * optran 0 0 0 skips the Newton, gmin and source stepping attempts, so each
  * operating point until the next reset is the end of a 10 us supply ramp
  * held to 40 us, and the log shows "Transient op finished successfully".
  * Gear integration is needed there, because trapezoidal ringing leaves the
  * last step of that transient 0.2% to 0.7% off the settled current. reset
  * clears both settings.
  alterparam held=1
  reset
  option method=gear
  optran 0 0 0 100n 40u 10u
  op
  let iout_op = i(vlane)
  let pout = v(xdut.pout)
  set iout_op = "$&iout_op"
  set pout = "$&pout"

  * Read the switches' on-conductance at the pout voltage
  alter vprobe dc = $pout
  op
  let gds_n = @m.xproben.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let gds_p = @m.xprobep.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let kelvin = v(kelvin)
  let switches_on = 10*$magnitude
  let gds_on = (1 - $sign)*gds_n + $sign*gds_p
  let bound = sqrt(switches_on*4*boltzmann*kelvin*gds_on*band)
  set bound = "$&bound"

  * Integrate the output noise
  * noise finds its operating point by the same seeded transient.
  noise v(inoise) VDDA dec 20 10k 10meg
  setplot
  let total = onoise_total
  let rms_pct = 100*total/20e-6
  let bounded_pct = 100*sqrt(total^2 + $bound^2)/20e-6
  set rms_pct = "$&rms_pct"
  set bounded_pct = "$&bounded_pct"

  * Compare with a ramp transient from zero
  alterparam held=0
  reset
  tran 100n 60u
  meas tran itran avg i(vlane) from=55u to=60u
  let differ = 100*abs($iout_op/itran - 1)
  let bound_pct = 100*$bound/20e-6
  echo "iout_op_$case = $iout_op"
  echo "iout_tran_$case = $&itran"
  echo "op_differ_pct_$case = $&differ"
  echo "rms_pct_$case = $rms_pct"
  echo "switch_bound_pct_$case = $&bound_pct"
  echo "bounded_pct_$case = $bounded_pct"
  if differ > 0.1
    echo "error: the operating point differs from the ramp transient at $case"
    print the_operating_point_differs_from_the_ramp
  end

  * Read the rise at code +31 in 1% steps of code 000000
  if $index = 0
    set zero = "$&itran"
  end
  if $index = 1
    let steps = 100*(itran/$zero - 1)
    echo "steps_p31 = $&steps"
  end

  let margin = $bounded_pct - $worst
  if margin > 0
    set worst = $bounded_pct
  end
end

echo "rms_pct = $worst"
.endc
.end
