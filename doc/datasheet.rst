Ossira bias current reference
=============================

Ossira is a trimmed, temperature-compensated current reference for the
eight receive lanes of a serial-link chip on SKY130. It sources 20 uA, or
5 uA in a low-rate mode, into each lane's diode-connected nfet mirror input,
and each lane has its own enable pin. It runs from a 3.0 to 3.6 V analog
supply over -40 to 105 C. After one trim at 27 C and 3.3 V, the 20 uA output
of lane 0, on 30 mismatch samples at each of tt, slow and fast, with all
eight lanes enabled and loaded, is within 0.68% (-0.61% to +0.67%) there (row
``trim_error_20u``), and every lane is within 0.83% (row
``trim_every_lane_20u``), with the one code found on the mean of the eight
lanes. A trimmed typical part stays within 1.27% (-1.27% at fast) at
the four sign-off corners (row ``function_corners``), which pair each
process with one end of the supply and temperature ranges. The crossings
outside them are in the design review.

The output is the weighted sum of two self-biased bootstrap cores::

    Isum(T) = a1 * VT ln(n) / R1(T) + a2 * VEB(T) / R2(T)

The PTAT core sets VT ln(8) across R1 with a 1:8 PNP pair, and the CTAT core
sets VEB across R2. R1 and R2 are strings of one res_high_po unit, so the
resistor's temperature coefficient enters both terms, and the weights
(a1 = 1.75, a2 = 2.00 in quarters of a core mirror device, R2/R1 = 16 units)
make the slope of the sum zero near 27 C. A 6-bit sign-magnitude DAC adds or
removes steps of 1% of the untrimmed sum at the pout diode, which is one
lane's four output units wide. Its gate line drives eight legs of four
cascoded output units, one leg a lane, and each enabled leg joins its own
share of the gate filter's resistance from pout, so that the filter keeps
its time constant however many lanes are enabled. RANGE steers three of each
lane's four units to VSSA, which gives the 4:1 ratio, and one trim code
serves both ranges and every lane.

::

  ptat_core --pg_p,pc_p--+                  +-- sum_mirror ------------------+
     ^ kick_p            +---> a1 copies -->| nsum diode -> nsum leg         |
  startup (two legs)                        |   -> pout diode -> Rf -> gate  |
     v kick_c            +---> a2 copies -->|                                |
  ctat_core --pg_c,pc_c--+                  +---------------+----------------+
                     nsum, nsum_c, pout  ^                  | gate, pout, pout_c
  TRIM[5:0] -> level_shifter x6 -> trim_dac                 v
                                            +-- lane_array ------------------+
  RANGE -> level_shifter -> range_hv, _n -->| leg k: 4 cascoded units -----------> IOUTk
  EN[k] ----------------------------------->|   EN shifter, steering gates   |  (k = 0..7)
                                            |   RANGE steers 3 units to VSSA |
                                            +--------------------------------+


Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VSSA
     - ground
     - 0 V
     - analog ground, substrate, PNP bases and collectors
   * - VCCD
     - supply
     - 1.62 to 1.95 V
     - logic supply of the TRIM, RANGE and EN inputs
   * - IOUT0 to IOUT7
     - outputs
     - VDDA
     - lane k's current, sourced into its nfet diode (0.6 to 1.2 V)
   * - EN[7:0]
     - inputs
     - VCCD logic
     - 1 enables lane k; a disabled lane sources nothing in either range.
       Without VCCD every lane rests disabled.
   * - RANGE
     - input
     - VCCD logic
     - 0 selects 20 uA, 1 selects 5 uA, on every lane
   * - TRIM[5:0]
     - input
     - VCCD logic
     - sign-magnitude trim code. TRIM[5] = 0 raises IOUT by TRIM[4:0] steps
       of 1%, TRIM[5] = 1 lowers it. Code 100000 equals 000000.

The subcircuit is ``ossira`` in ``cells/ossira.spice``, with its ports in the
order VDDA VSSA VCCD IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE
TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA
     - 3.0 to 3.6 V
   * - VCCD
     - 1.62 to 1.95 V (1.8 V at tt, 1.62 V at slow, 1.95 V at fast)
   * - Junction temperature
     - -40 to 105 C
   * - Load
     - diode-connected nfet_g5v0d10v5, W = 16 um, L = 2 um, with 0.5 pF of
       route (the bench load); IOUT between 0.6 and 1.2 V
   * - Lanes
     - up to eight, each enabled by its own EN pin; the rows read lane 0
       with all eight enabled and loaded
   * - TRIM, RANGE and EN drive
     - from VCCD logic, through 1 kOhm with 1 ns edges in the benches
   * - Trim
     - once, at 27 C and 3.3 V, in the 20 uA range with code 000000


Supply order
------------

VDDA and VCCD may come up in either order. While VCCD is absent every level
shifter rests at its logic 0, so the trim DAC sits at code 000000, the
range at 20 uA, and every lane is disabled. With VCCD held at 0 V for 50 us
after VDDA, a disabled lane sources 0.024 nA at most just before VCCD rises (row
``vccd_late_lane_off``, at most 1 nA), the pout diode's current, read on the
gate line, stays within half a trim step of its value at code 000000 (row
``vccd_late_before``), and once VCCD has come up with EN0 high, IOUT is
within half a trim step of that value (row ``vccd_late_after``). No junction
joins VCCD to VDDA, because the input PMOS of each level shifter sits in an
n-well of its own tied to VCCD. With VCCD up first and VDDA held at 0 V,
VCCD draws 1.7 nA (fast) at most (row ``vccd_first_current``, at most 1 uA),
and a floating VDDA pin stays below 1 uV (fast) (row ``vccd_first_float``,
at most 0.2 V). When VDDA then comes up 50 us after VCCD with code +24 on
the pins, IOUT rises by 24.00 to 24.01 steps (row ``vccd_first_steps``, 23 to
25), so every shifter takes its pin's state. Each core has its own start-up
leg, which injects until the core's current passes a quarter to a half of
its running value (rows ``startup_release_*``) and then turns off. On a 10 us
supply ramp lane 0 is within 1% of its final value 18.5 us after the ramp
starts at the slowest corner with all eight lanes enabled, and 18.0 us with
lane 0 alone (slow, 105 C, row ``settle_fast_ramp``). On a 1 ms ramp it is
within 1% by the end of the ramp. These figures come from ``signoff run
signoff/ossira.toml`` in the ``make signoff`` run at commit 5bf33aa.

RANGE may be changed while the reference runs. IOUT is back within 1% of its
new value in well under 1 us (row ``range_toggle_back``), because the output
units stay saturated and only the gates of their steering cascodes move.


Connecting the reference
------------------------

Each IOUT is a cascoded PMOS source, so it must see a load that sinks
current, normally its lane's diode-connected nfet. One part serves eight
lanes from one pair of cores, one trim code and one RANGE pin, and each
lane has its own leg of four output units and its own enable pin. Route each
IOUT to its lane as a current, on its own track with VSSA beside it (never
VDDA), and tie an unused IOUT pin to VSSA or leave it open with its EN pin
low. There is no power-down input beyond the enables: the cores run whenever
VDDA is up. Without VCCD every lane rests disabled, and a lane comes up only
when the chip drives its EN pin high.

The ``pins`` bench ramps lane 0's IOUT pin from 0 V towards VDDA in each
range, with all eight lanes enabled and loaded, and ramps TRIM4 and RANGE up
and back at 9 mV/us. The ``supply`` bench reads both supplies at code 000000
in each range with lane 0 alone enabled, as a reference that serves one
lane, and then with all eight (see Lanes). The figures below come from
the ``make signoff`` run at commit 5bf33aa, at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_lowres
   * - Compliance, 20 uA range (V)
     - 0.02 to 2.65
     - 0.02 to 2.43
     - 0.02 to 2.84
     - 0.02 to 2.38
   * - Compliance, 5 uA range (V)
     - 0.00 to 2.65
     - 0.00 to 2.44
     - 0.00 to 2.84
     - 0.00 to 2.39
   * - Output resistance, 20 uA range (GOhm)
     - 10.8
     - 14.0
     - 5.1
     - 11.8
   * - Output resistance, 5 uA range (GOhm)
     - 32.1
     - 37.8
     - 18.0
     - 31.7
   * - VDDA current, lane 0 alone, 20 uA range (uA)
     - 107.2
     - 93.6
     - 124.0
     - 124.4
   * - VDDA current, lane 0 alone, 5 uA range (uA)
     - 107.2
     - 93.6
     - 124.0
     - 124.4
   * - VCCD current, 20 / 5 uA range (nA)
     - 0.063 / 0.060
     - 0.024 / 0.024
     - 4.639 / 4.316
     - 0.024 / 0.024
   * - TRIM4 threshold, rising / falling (V)
     - 1.017 / 0.834
     - 1.098 / 0.690
     - 0.930 / 0.920
     - 1.099 / 0.690
   * - RANGE threshold, rising / falling (V)
     - 1.016 / 0.834
     - 1.099 / 0.692
     - 0.929 / 0.920
     - 1.099 / 0.692
   * - VDDA / VCCD (V)
     - 3.3 / 1.8
     - 3 / 1.62
     - 3.6 / 1.95
     - 3 / 1.62

Output compliance is the pin range over which IOUT stays within 0.5% of its
value with the pin at 1.0 V. The lower ends are where each ramp begins, with
IOUT already inside 0.5%: 0.02 V in the 20 uA range, and below 0 V in the
5 uA range (shown as 0.00). Output resistance is the slope
of IOUT over the pin at 1.0 V plus or minus 50 mV. The supply current
includes the load current, and it is the same in both ranges, because RANGE
steers three output units to VSSA rather than turning them off. VCCD feeds
only the input inverters of the seven level shifters, so with the pins static
it carries leakage alone. Each shifter switches where its input crosses the
threshold of its input inverter, with some hysteresis from the latch
behind it. Drive TRIM and RANGE rail to rail from VCCD logic, so that a high
input clears the highest rising threshold and a low input the lowest falling
one.


Supply rejection
----------------

Supply rejection is the ratio of ripple on VDDA to ripple across the lane's
diode. It is held at 40 dB or more at every frequency from 10 kHz to 1 MHz
(row ``psrr_band``) and at 1 MHz (row ``psrr_1mhz``), as the lowest of both
ranges, of codes 0, +31 and -31, and of two enable sets: lane 0 alone
enabled (EN1 to EN7 low) and all eight lanes enabled. Lane 0 is read in every
case. Above 1 MHz it falls to a floor set by the capacitance from IOUT to
nodes that follow VDDA, against the 0.57 pF of the load and its route. The
``psrr`` bench gives, on the extractions of both leaves (the ``make
signoff`` run at commit 5bf33aa):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lane 0 alone, lowest from 10 kHz to 1 MHz
     - Lane 0 alone, 1 MHz
     - Eight lanes, lowest from 10 kHz to 1 MHz
     - Eight lanes, 1 MHz
     - 10 MHz
     - 100 MHz
   * - tt
     - 41.9 dB at 316 kHz
     - 46.1 dB
     - 42.2 dB at 299 kHz
     - 46.4 dB
     - 30.8 dB
     - 19.4 dB
   * - slow
     - 43.6 dB at 266 kHz
     - 48.1 dB
     - 43.6 dB at 266 kHz
     - 48.4 dB
     - 31.2 dB
     - 19.1 dB
   * - fast
     - 40.9 dB at 316 kHz
     - 45.0 dB
     - 41.5 dB at 316 kHz
     - 45.6 dB
     - 30.5 dB
     - 19.8 dB
   * - slow_lowres
     - 40.8 dB at 200 kHz
     - 46.8 dB
     - 41.2 dB at 200 kHz
     - 47.9 dB
     - 32.9 dB
     - 19.0 dB

Every lowest point from 10 kHz to 1 MHz lies in the 20 uA range at code +31,
and every lowest 1 MHz figure in the 20 uA range, at code -31 or +31. The
gate filter keeps its time constant with any number of lanes enabled,
because each enabled lane joins its own share of the filter resistance (see
Gate line). Between one and eight lanes the figures lie near those of the
two sets: in the 20 uA range at code +31, scratch runs of the same case at
fast with two to seven lanes enabled gave 40.6 to 41.3 dB at the lowest
point and 45.3 to 46.1 dB at 1 MHz, and at tt 41.4 to 42.0 dB and 46.1 to
46.8 dB (ngspice on signoff's fast and tt headers with both leaves extracted
at commit 5bf33aa). Two or three lanes give the lowest points, about 0.5 dB
below lane 0 alone at tt and 0.4 dB at fast.

The extracted wiring from nets that follow VDDA to VSSA and to the output
stage's NMOS side adds to the ripple, so these figures lie below those of the
schematics. See "Rejection trough on the extracted core" and "Supply
rejection with lane 0 alone" in the design failures. The gate line and pout
must reach lane_array over a VDDA shield: with few lanes the line is a high
impedance, and 20 fF from each of them to VSSA costs about 1 dB at the
lowest point with lane 0 alone.

The 10 MHz and 100 MHz figures are the lowest of the twelve cases, always in
the 20 uA range. If your lane needs 40 dB above 1 MHz as well, filter the
gate of its local mirror with a first-order RC from the diode node: a corner
at 3.4 MHz or lower holds 40 dB at every frequency up to 100 MHz in every
case and corner of the run at commit 5337b15, before the lane enables were
redrawn, while 45 dB would need a filter inside the
band, where the lowest points lie below it. The binding point lies near
15 MHz (27.0 dB at fast, 20 uA range, code -31). For example, 200 kOhm of
res_high_po into 0.68 pF at the mirror's gates gives 1.2 MHz.
The filter carries no DC current, so it does not move the lane's bias.

Lanes
-----

``lane_array`` holds eight legs, one a lane. Each leg is four cascoded PMOS
output units: unit 1 always feeds the lane's IOUT, and units 2 to 4 feed
IOUT in the 20 uA range and VSSA in the 5 uA range, so each lane's 4:1 ratio
rests on its own four units. Each leg has its own level shifter for its EN
pin and its own steering gates in the VDDA domain. With EN low every
steering gate of the lane sits at VDDA, so its units carry nothing in either
range. The pout diode in output_stage is one lane's four units wide, so it
and every lane mirror 1:1. The trim procedure reads every lane's pin and
finds one code for their mean, and that code serves every lane.

An enabled lane's unit gates and cascode gates sit on the shared gate line
and on pout_c. A disabled lane's sit on a park leg of its own, a 6 um PMOS
diode at the units' current density with a poly string below it that copies
pout_c, so a disabled lane adds no load to the gate line. An enabled lane
also joins its own share of the gate filter's resistance, about 105 kOhm of
res_high_po from pout to the gate line, which switches with its gates. The
line's resistance thus rises as its load falls (see Gate line). A lane's units
move about 0.86 pC of gate charge as their steering turns on or off, and
that charge is always taken from the park leg: on an EN rising edge the
steering turns on first and the gates move to the gate line about 4 us
later, and on a falling edge the gates move to park first and the steering
turns off about 6 us later. The gate line therefore sees only the switches'
own charge, whichever lanes are switched together.

Enabling and disabling lanes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

You can enable or disable any set of lanes, with one write of the EN bus or
several, if each EN level is held for at least 6 us (the park delay) before
it is reversed. The running lanes then move by at most the ``lanes_at_once``
figure below and are back within 1% well inside its limit. A shorter EN
pulse reverses a lane's gates between park and the gate line before its
park sequence has finished, and moves the running lanes by more than that
figure. An enabled lane
carries its current from its park leg within a few microseconds of its EN
edge and from the gate line after the delay, and it is within 0.5% of its
final current by the ``lane_turn_on`` figure. A disabled lane's IOUT falls
below 1 nA once its steering is off.

Lane 0's peak move and its time back within 1%, with lane 7 alone, lanes 6
and 7, lanes 4 to 7 and lanes 1 to 7 disabled and enabled again together,
the worse of both edges, and lane 7's turn-on time (``lane_enable`` and
``lanes_at_once`` benches, the ``make signoff`` run at commit 5bf33aa):

.. list-table::
   :header-rows: 1

   * - Corner
     - One lane (%, us)
     - Two lanes (%, us)
     - Four lanes (%, us)
     - Seven lanes (%, us)
     - Turn-on to 0.5% (us)
   * - tt
     - 0.13 / 0.00
     - 0.27 / 0.00
     - 0.56 / 0.00
     - 1.95 / 3.36
     - 3.38
   * - slow
     - 0.11 / 0.00
     - 0.25 / 0.00
     - 0.70 / 0.00
     - 2.38 / 0.33
     - 4.21
   * - fast
     - 0.34 / 0.00
     - 0.69 / 0.00
     - 1.39 / 3.08
     - 2.51 / 3.60
     - 2.78
   * - slow_lowres
     - 0.09 / 0.00
     - 0.21 / 0.00
     - 0.60 / 0.00
     - 2.01 / 0.24
     - 3.31

.. figure:: plots/lanes_at_once.png

   Lane 0's peak move against the number of lanes disabled or enabled at
   once, at every corner (the ``make signoff`` run at commit 5bf33aa). The dotted line is the rows' 5% limit.

At power-up each lane comes up in the state of its EN pin. Without VCCD
every enable shifter rests at 0, so every lane stays disabled until the chip
drives its EN pin high. A disabled lane's steering gates follow VDDA from
the start of the ramp, so it never conducts (row ``lane_off_power_up``). An
enabled lane leaves park before the reference has any current, so it starts
with the gate line like the pout diode, and the settling rows hold with
eight lanes and with lane 0 alone. A park leg draws 1.5 uA a disabled lane
and nothing for an enabled one, which the supply table below includes.
Settling to within 1% from the start of the 10 us ramp and from the end of
the 1 ms ramp, and the largest IOUT of a disabled lane during and after the
10 us ramp with lane 0 alone (``ramp_fast`` and ``ramp_slow`` benches,
the ``make signoff`` run at commit 5bf33aa):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - 10 us ramp, eight lanes (us)
     - 10 us ramp, lane 0 alone (us)
     - 1 ms ramp, eight lanes (us)
     - 1 ms ramp, lane 0 alone (us)
     - Disabled lane at power-up (nA)
   * - tt
     - -40
     - 16.04
     - 15.50
     - 0.00
     - 0.00
     - 20.1
   * - tt
     - 105
     - 16.45
     - 15.80
     - 0.00
     - 0.00
     - 17.8
   * - slow
     - -40
     - 18.10
     - 17.71
     - 0.00
     - 0.00
     - 23.9
   * - slow
     - 105
     - 18.51
     - 18.03
     - 0.00
     - 0.00
     - 23.4
   * - fast
     - -40
     - 14.15
     - 13.51
     - 0.00
     - 0.00
     - 19.7
   * - fast
     - 105
     - 14.60
     - 13.82
     - 0.00
     - 0.00
     - 6.6
   * - slow_lowres
     - -40
     - 15.63
     - 14.81
     - 0.00
     - 0.00
     - 17.1
   * - slow_lowres
     - 105
     - 16.06
     - 15.11
     - 0.00
     - 0.00
     - 23.4

Output unit
~~~~~~~~~~~

The unit was chosen from one unit alone on the mismatch set at tt, 240
copies, at 5 uA into 2.0 V (``make unit``, ``benches/unit.py`` as at
commit 5337b15). Cgs is the unit's gate capacitance at its operating point,
and the gate line carries 32 of them.

.. list-table::
   :header-rows: 1

   * - W x L (um)
     - Area (um2)
     - Current sigma
     - Lane of four
     - Cgs (pF)
     - 32 units (pF)
     - VSG (V)
     - Overdrive (V)
   * - 18 x 8 (four-unit reference)
     - 144
     - 0.564%
     - 0.282%
     - 0.239
     - 7.65
     - 1.375
     - 0.358
   * - 24 x 20
     - 480
     - 0.221%
     - 0.110%
     - 0.868
     - 27.78
     - 1.517
     - 0.500
   * - 26 x 20
     - 520
     - 0.221%
     - 0.111%
     - 0.931
     - 29.79
     - 1.496
     - 0.480
   * - 28 x 20
     - 560
     - 0.222%
     - 0.111%
     - 0.993
     - 31.78
     - 1.478
     - 0.461
   * - 14 x 16
     - 224
     - 0.274%
     - 0.137%
     - 0.420
     - 13.45
     - 1.609
     - 0.592
   * - 20 x 20 (chosen)
     - 400
     - 0.220%
     - 0.110%
     - 0.739
     - 23.65
     - 1.568
     - 0.552

The kit's mismatch model gives the same spread for every width at
L = 20 um, so a unit wider than 20 um buys no matching and only adds gate
load: W = 20 um, L = 20 um is the smallest unit at that floor, and its
overdrive lies near the 0.55 V that the gate line's window asks for. The
table's sigma is one unit's; a lane of four units has half of it.

Gate line
~~~~~~~~~

The gate line carries Cf, a MIM to VDDA of 3.4 pF (w = l = 41 um), and is
fed from pout by Rf and by one share for each enabled lane. Rf is a
res_high_po string of 850 kOhm (34 units of w = 0.35 um and l = 25 um) that
holds the line when no lane is enabled. Each share is a res_high_po of
w = 0.35 um and l = 105 um (about 105 kOhm at tt) in lane_array, joined at
pout through a switch pair that follows the lane's gates. With all eight
lanes enabled, the shares and Rf come to about 13 kOhm at tt. That and the
pout diode's 1/gm must stay above VSG / (3.5 Isum),
27.2 kOhm at slow, or the line slews at start-up, and with about 31 pF on the
line at slow, tau stays within 0.9 us. With fewer lanes the resistance rises
as the load falls, so tau with lane 0 alone stays near the eight-lane figure
at slow and falls to about 0.7 us at fast and 0.6 us at slow_lowres, where
the poly's and the MIM's low corners meet. Cf keeps a linear capacitor on
the line that output_stage holds itself. The ``loop`` bench reads the gate
line's pole as its impedance from a probe current, with all eight lanes
enabled and with lane 0 alone, whose disabled lanes sit on park and off the
line with their shares (the ``make signoff`` run at commit 5bf33aa):

.. list-table::
   :header-rows: 1

   * - Corner
     - tau (us)
     - C_gate (pF)
     - Rf, shares and pout diode (kOhm)
     - VSG (V)
     - Isum, lane 0 (uA)
     - C_gate VSG / (3.5 Isum tau)
     - tau, lane 0 alone (us)
     - C_gate, lane 0 alone (pF)
     - Slew ratio, lane 0 alone
   * - tt
     - 0.871
     - 30.73
     - 28.3
     - 1.562
     - 19.46
     - 0.81
     - 0.788
     - 7.06
     - 0.21
   * - slow
     - 0.872
     - 31.15
     - 28.0
     - 1.620
     - 17.04
     - 0.97
     - 0.875
     - 7.47
     - 0.23
   * - fast
     - 0.862
     - 30.37
     - 28.4
     - 1.503
     - 22.44
     - 0.67
     - 0.703
     - 6.67
     - 0.18
   * - slow_lowres
     - 0.704
     - 30.95
     - 22.7
     - 1.692
     - 22.70
     - 0.94
     - 0.605
     - 6.75
     - 0.24

tau stays within 0.9 us and C_gate VSG below 3.5 Isum tau at every corner,
with eight lanes and with lane 0 alone (slew ratio under 1), so the line
settles linearly rather than slewing at start-up.

Lane figures
~~~~~~~~~~~~

Lane match is the largest deviation of a lane from the eight-lane mean, and
trim every lane the largest error of any lane after the one code found on the
mean of the eight lanes, both read inside the trim bench's transients on the
30 mismatch samples. Lane isolation is the lowest ratio, from 10 kHz to
100 MHz, of ripple on lane 0's diode ground to ripple across another lane's
diode. Lane fault is the largest move of lanes 1 to 7 with IOUT0 shorted to
VSSA or left open. Lane enable and lanes at once give the peak move of lane 0
when lane 7, or lanes 1 to 7 together, are disabled and enabled again, and
the time until lane 0 is back within 1%. Lane turn-on is the time from EN7's
edge until lane 7 is within 0.5% of its final current. Lane off is a
disabled lane's IOUT in either range, and lane off at power-up the largest
IOUT of a disabled lane during and after the 10 us ramp. The rows are the
project's own, in ``signoff/ossira.toml``; the figures are the worst over
each row's corners and samples (the ``make signoff`` run at commit 5bf33aa).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Aim
     - Worst
     - Where
     - Status
   * - ``lane_match_20u``
     - at most 0.5 %
     - 0.3%
     - 0.35 %
     - fast temp=27 vdd=3.3 sample 29
     - met on the schematic
   * - ``lane_match_5u``
     - at most 1 %
     - 0.6%
     - 0.5996 %
     - fast temp=27 vdd=3.3 sample 28
     - met on the schematic
   * - ``trim_every_lane_20u``
     - at most 1 %
     - -
     - 0.8298 %
     - fast temp=27 vdd=3.3 sample 16
     - met on the schematic
   * - ``trim_every_lane_5u``
     - at most 2.5 %
     - -
     - 1.0647 %
     - slow temp=27 vdd=3.3 sample 14
     - met on the schematic
   * - ``lane_isolation``
     - at least 40 dB
     - 60 dB
     - 58.442 dB
     - fast
     - met on the schematic
   * - ``lane_fault``
     - at most 0.1 %
     - -
     - 0.00022025 %
     - slow_lowres
     - met on the schematic
   * - ``lane_enable_peak``
     - at most 5 %
     - -
     - 0.3415 %
     - fast
     - met on the schematic
   * - ``lane_enable_back``
     - at most 10 us
     - -
     - 0 us
     - tt
     - met on the schematic
   * - ``lanes_at_once_peak``
     - at most 5 %
     - -
     - 2.5103 %
     - fast
     - met on the schematic
   * - ``lanes_at_once_back``
     - at most 30 us
     - -
     - 3.5968 us
     - fast
     - met on the schematic
   * - ``lane_turn_on``
     - at most 15 us
     - -
     - 4.2052 us
     - slow
     - met on the schematic
   * - ``lane_off_power_up``
     - at most 0.1 uA
     - -
     - 0.023856 uA
     - slow temp=-40
     - met on the schematic
   * - ``lane_off_20u``
     - at most 1 nA
     - -
     - 0.024409 nA
     - fast
     - met on the schematic
   * - ``lane_off_5u``
     - at most 1 nA
     - -
     - 0.024359 nA
     - fast
     - met on the schematic
   * - ``eight_lane_supply``
     - at most 80 uA
     - -
     - 77.292 uA
     - tt
     - met on the schematic
   * - ``vccd_late_lane_off``
     - at most 1 nA
     - -
     - 0.023991 nA
     - fast
     - met on the schematic

.. figure:: plots/lane_enable.png

   EN7 and lane 0 while lane 7 is disabled at 40 us and enabled again at
   70 us, all other lanes running (``lane_enable`` bench, every corner,
   the ``make signoff`` run at commit 5bf33aa).

Supply with one and eight lanes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VDDA current at code 000000, load currents included, with lane 0 alone
enabled and with all eight lanes enabled and loaded (``supply`` bench,
the ``make signoff`` run at commit 5bf33aa). The overhead is the VDDA current less the eight IOUT currents. In the
5 uA range each enabled lane steers 15 uA to VSSA, so the supply is the same
in both ranges and the 5 uA overhead includes the steered current. With lane
0 alone the seven park legs draw about 10 uA of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lane 0 alone, 20 uA (uA)
     - Lane 0 alone, 5 uA (uA)
     - Eight lanes, 20 uA (uA)
     - Eight lanes, 5 uA (uA)
     - Overhead, 20 uA (uA)
     - Overhead, 5 uA (uA)
     - Disabled lane, 20 / 5 uA (nA)
   * - tt
     - 107.2
     - 107.2
     - 233.0
     - 233.0
     - 77.3
     - 194.0
     - 0.012 / 0.012
   * - slow
     - 93.6
     - 93.6
     - 203.7
     - 203.7
     - 67.4
     - 169.7
     - 0.011 / 0.011
   * - fast
     - 124.0
     - 124.0
     - 269.1
     - 269.1
     - 89.6
     - 224.2
     - 0.024 / 0.024
   * - slow_lowres
     - 124.4
     - 124.4
     - 271.3
     - 271.3
     - 89.6
     - 225.8
     - 0.011 / 0.011

A disabled lane's steering gates follow VDDA from the start of the supply
ramp, so it never conducts at power-up: on the 10 us ramp with lane 0 alone
enabled, lanes 1 to 7 carry 53 nA (slow, -40 C) at most, during and after the
ramp (row ``lane_off_power_up``, at most 0.1 uA). That largest figure is
lane 1's share of lane 0's own turn-on edge, through the 1 fF estimated
between neighbouring IOUT routes, for a few time steps; lanes 2 to 7 stay
below 6 nA (a rerun of that corner's deck with every lane's current written
out). Once the supply has settled, a
disabled lane is below 1 nA (rows ``lane_off_20u``, ``lane_off_5u`` and
``vccd_late_lane_off``).


Trim procedure
--------------

One code trims every lane. It is found on the mean of the lanes, so that
the spread of one lane is not carried into the other seven. Trim each part
once, in the 20 uA range:

1. Hold the part at 27 C and VDDA = 3.3 V, with code 000000, RANGE = 0 and
   every EN pin high, each IOUT into its lane load.
2. Once the currents have settled (50 us after the supply ramp is ample),
   measure each lane's pin in turn, IOUT0 to IOUT7. Read every pin on its
   own, because a single sum of the eight would hide a lane that is open,
   disabled or in the wrong range.
3. Give the currents to the trim procedure in pin order, and it returns one
   code for their mean::

       python3 -m ossira.trim 21.28u 21.35u 21.30u 21.25u 21.32u 21.22u 21.38u 21.30u

   It prints the number of lanes, their mean as the current, the unrounded
   step count k = 100 (20 uA / I - 1), the 6-bit code and each lane's
   distance from the mean in percent. The code takes k to the nearest step
   with halves away from zero, and a positive k gives TRIM[5] = 0. Each
   current may be given in amperes (``21.3e-6``) or with a unit suffix
   (``21.3u``, ``'21.3 uA'``). Given one current, as in
   ``python3 -m ossira.trim 21.3u``, the procedure trims that current and
   prints only the current, k and the code.
4. If the procedure refuses the set, it exits non-zero, prints no code and
   names the lane at fault, if any (lanes are counted from 0 in the order
   given). Read that lane again. A part whose mean lies outside the span is not
   used.
5. Write the code into the trim register (below). The same code serves the
   5 uA range and every lane.

The procedure refuses the following sets.

.. list-table::
   :header-rows: 1

   * - Set
     - Example
     - Error printed
   * - No current
     - no argument, or an empty list
     - ``expected one current or up to eight lane currents``
   * - More than eight currents
     - nine lanes
     - ``9 lane currents given``
   * - A garbled or missing entry, or an unknown unit
     - ``abc``, ``''``, ``20.0 uV``
     - ``lane 3: 'abc' is not a current``
   * - A non-finite, zero or negative entry
     - ``nan``, ``inf``, ``0``, ``-20u``
     - ``lane 5: current is NaN``
   * - A lane more than 1% from the median of the set
     - ``0.08n`` (open or disabled lane), ``20.1n`` (mistyped scale),
       ``5.01u`` (lane read in the 5 uA range)
     - ``lane 0 reads 0.08 nA (-100.00%), more than 1% from the median of the set (20 uA)``
   * - A mean outside the span, k outside -31 to +31 (15.267 to 28.986 uA)
     - eight lanes near 15.2 uA
     - ``part outside the trim span``

The lanes of a good part lie within 0.5% of their mean (row
``lane_match_20u``), so a lane more than 1% from the median is a fault of
the test or of that lane. The median is used because one such lane moves
the mean, and with it every other lane's distance. Seven lanes at 20 uA and
one open lane, for example, have a mean of 17.5 uA, which lies inside the
span and would give code +14.

From Python, ``ossira.trim.trim_code(currents)`` takes a list of up to
eight lane currents, or one current, and returns the code with its sign,
magnitude and unrounded steps, the lanes and each lane's distance from the
mean (``from_mean_pct``). It raises ``InvalidCurrentError`` for a set that it
refuses (``StrayLaneError`` for a lane away from the median) and
``OutOfSpanError`` outside the span.


Trim register
-------------

``rtl/trim_reg.sv`` holds the code and range that the chip loads from its
fuses or control bus, and drives the TRIM and RANGE pins. A high ``write``
loads ``code`` and ``range_in`` at the rising edge of ``clk``. The reset is
asynchronous, so the pins hold code 000000 in the 20 uA range from power-up,
before the first clock edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - register clock, 50 MHz in the flow's constraints
   * - rst_n
     - input
     - asynchronous reset, active low, to code 000000 and RANGE = 0
   * - write
     - input
     - write strobe, loads at the next rising edge while high
   * - code[5:0]
     - input
     - trim code to load
   * - range_in
     - input
     - range to load, 0 for 20 uA
   * - trim[5:0]
     - output
     - registered code, to TRIM[5:0]
   * - range_out
     - output
     - registered range, to RANGE

The register is placed and routed with the stock OpenROAD flow on sky130hd at
1.8 V (``make flow``). The ``cosim`` bench runs the whole reference on
transistors with the register in Icarus (ngspice's d_cosim) driving the pins
through the level shifters: it releases reset, writes code +16 in the 20 uA
range and then code -16 in the 5 uA range over the bus, and reads IOUT after
each write.


Behavioural model
-----------------

``model/ossira.va`` is a continuous-time Verilog-A model with the reference's
pins. It computes the two core currents from the equation above, with the
kit's quadratic resistor law R(T) = R(30 C) (1 + tc1 dT + tc2 dT^2), VEB(T)
as an extrapolated band gap with curvature, and VT ln(n) plus the offset of
the core's NMOS pair across R1. It then applies the trim step (1% of the sum
per code unit times a measured step gain), the range ratio, a supply
coefficient and the output conductance. The pins are read against VCCD/2 with
a 20 mV smooth threshold, and the output turns off smoothly as VDDA falls
towards the pin voltage, so that a supply ramp simulates. ``model/ossira.spice``
instances the model once a lane, each on its own IOUT and EN pin, and a
disabled lane sources nothing. The model carries the IOUTs only. It draws no
quiescent supply current, has no noise or dynamics, and leaves out the
lanes' mismatch.

Compile it with ``make model`` (OpenVAF, into ``build/model/ossira.osdi``),
load it in ngspice with ``pre_osdi build/model/ossira.osdi`` in a
``.control`` block, include ``model/ossira.spice`` (the ``ossira`` subcircuit
with the model inside) and a card named ``ossira_fitted``. The typical card
is committed as ``model/ossira_typical.lib``. It is generated by the model
bench at tt (``make card``), so do not edit it. The bench writes the card of
every other corner into its run folder (``spec/model/CORNER/ossira_fitted.lib``).

The model bench fits the card at each corner from block runs, with bias_core
and output_stage instanced at the top of a deck of their own. Three
temperature sweeps from -40 to 105 C at code 000000 in the 20 uA range hold
one core's gate pair at output_stage to VDDA, the other core's, or neither.
a1 is IOUT with the CTAT copies held off, over the PTAT core's own current
VR1/R1, and a2 likewise with VR2/R2. Each current is first moved along the
output conductance to one pin voltage, because the pin falls by about 0.07 V
at half current. The core terms come from the voltages across R1 and R2 and
from a replica of the resistor unit in the same sweeps. Single points at
27 C in the same deck give the step gain (codes +16 and -16), the range
ratio, the output conductance (IOUT pin raised by 0.5 V) and the supply
coefficient (VDDA moved by 0.3 V). The bench prints which runs fed the fit.
It then sweeps the whole reference afresh at codes 0, +31 and -31 in both
ranges, none of which enters the fit, sweeps the model at the same codes,
and prints the largest difference as ``model.error_pct``.

The bench also prints how far the weights move between half and full
current, as IOUT with both cores on over the sum of the two halves, less one
(row ``model_weight_move``, at most 0.1%). It is 0.072% at tt, 0.063% at slow, 0.087% at fast and 0.070% at slow_lowres
(the ``make signoff`` run at commit 5bf33aa). The pout
diode and the lane units have 0.81 V across them at tt and 0.72 V at slow
(code 0), about 0.2 V clear of triode, because the
resistor string that biases their cascodes is six units long; with four
units the row was open at fast (see "Summing weights that move with the
current at fast" in the design failures).

The typical card, ``model/ossira_typical.lib``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Meaning
   * - r1, r2
     - 9.552 kOhm, 152.83 kOhm
     - R1 (2 units) and R2 (32 units) at 30 C, from the replica unit
   * - tc1, tc2
     - 0.0004902 /K, 1.164e-06 /K^2
     - resistor law, from the replica unit over temperature
   * - ln_n, vos
     - 2.1539, -1.114 mV
     - VT ln(n) plus offset, fitted to the voltage across R1
   * - vg0, veb0, xti
     - 1.0532 V, 0.7147 V, 8.76
     - VEB(T), fitted to the voltage across R2
   * - a1, a2
     - 1.7513, 2.0016
     - IOUT over each core's own current, from the block runs
   * - step_gain
     - 1.00019
     - measured step over 1% of the untrimmed current, codes +16 and -16
   * - ratio
     - 3.99999
     - 20 uA over 5 uA range current at code 000000
   * - gout, vout0
     - 1.4e-10 S, 1.0029 V
     - output conductance in the 20 uA range, and the pin voltage it refers to
   * - kvdd, vdd0
     - 0.417 %/V, 3.3 V
     - relative change of IOUT per volt of VDDA, and the supply it refers to

The largest difference of model and transistors over -40 to 105 C, codes 0,
+31 and -31 and both ranges, is 0.080% at tt, 0.071% at slow, 0.091% at
fast and 0.082% at slow_lowres in the same run, against the specification's 1%. A DAC leg
of the wrong size (``tests/faults/dac_bit3_sink_units.patch`` gives the bit 3
sink leg sixteen units instead of eight) escapes the fit, because neither the
block runs nor the single points drive that leg. It is caught on the
VCCD-first bench's code +24, which drives bit 3, and on the full-code steps
that the noise bench reads.


Electrical characteristics
--------------------------

The rows of the specification are held by ``signoff run`` at four corners:
tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, high resistance and capacitance),
fast (ff, 3.6 V, 105 C, low resistance and capacitance) and slow_lowres (ss,
3.0 V, -40 C, low resistance and capacitance). Each row lists its worst
figure with the least and greatest over its corners and samples. The trim and
range-ratio rows run on signoff's 30 fixed-seed mismatch samples. Both drawn
leaves, bias_core and output_stage, are simulated from their extracted
layouts in every row of the whole reference, and lane_array from its
schematic. Every row reads lane 0 with all eight lanes enabled and loaded,
except the supply rows, which enable lane 0 alone, and the settling rows,
which read the later of eight lanes and lane 0 alone. Rows named ``stretch``
gate nothing.

.. include:: rows_ossira.rst

The drawn core alone, loaded by the schematic of the output stage:

.. include:: rows_bias_core.rst

The drawn output stage alone, fed by the schematic of the core in the lane:

.. include:: rows_output_stage.rst

The rows ``range_toggle_*``, ``startup_release_*``, ``vccd_late_*``,
``vccd_first_*``, ``psrr_band``, ``psrr_*_alone``, ``cosim_*``, ``model_weight_move``,
``output_compliance_*``, ``supply_current_corners*``, ``vccd_current`` and
the lane rows (``lane_*``, ``lanes_at_once_*``, ``trim_every_lane_*`` and
``eight_lane_supply``), the gate line rows (``gate_*``) and
``full_code_steps`` are the project's own, from the cases of the design review, the
co-simulation with the trim register and the connection figures above, and
``signoff/ossira.toml`` gives the reason for each limit. Every other row is
the specification's. The ``cosim`` rows read IOUT after reset and after two
writes over the bus: code +16 in the 20 uA range must raise IOUT by 16 steps
within one step, and code -16 in the 5 uA range must give a quarter of 0.84
times the reset current within the range ratio's 2% and one step.

The stretch row of rejection at 1 MHz (50 dB) is missed: 45.8 dB at tt,
47.8 dB at slow, 45.0 dB at fast, 47.7 dB at slow_lowres. A stretch row gates
nothing. The stretch rows of drift at typical (80 ppm/C) are met with
67.4 ppm/C in the 20 uA range and 67.4 ppm/C in the 5 uA range.

Output noise is integrated from 10 kHz to 10 MHz in the 20 uA range at codes
0, +31 and -31 (``noise`` bench). At codes +31 and -31 the switches of the
DAC legs are on, and the kit gives a fully-on nfet_g5v0d10v5 negative
thermal noise, so ``.noise`` alone could read low. Each on switch sits in
series with a cascoded leg, so a noise current across it reaches pout
through a divider of at most one, and pout reaches IOUT through the gate
filter with a gain of at most one. The bench therefore bounds the switches
by the thermal noise of their on-conductance, 4kT gds over the band for each
of the ten switches that are on, with gds read from a lone copy of the
switch biased at pout with no drain-source voltage, and adds that in
quadrature to the ``.noise`` figure. The row's figure is the largest of the
three codes with the bound:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code +31, .noise / bound / both
     - Code -31, .noise / bound / both
     - Row figure
   * - tt
     - 0.0274%
     - 0.0340% / 0.1587% / 0.1623%
     - 0.0213% / 0.0443% / 0.0492%
     - 0.1623%
   * - slow
     - 0.0253%
     - 0.0316% / 0.1583% / 0.1614%
     - 0.0197% / 0.0152% / 0.0249%
     - 0.1614%
   * - fast
     - 0.0296%
     - 0.0367% / 0.1604% / 0.1645%
     - 0.0232% / 0.0616% / 0.0658%
     - 0.1645%
   * - slow_lowres
     - 0.0286%
     - 0.0362% / 0.1716% / 0.1753%
     - 0.0220% / 0.0097% / 0.0241%
     - 0.1753%

Each figure is in percent of 20 uA, rms over 10 kHz to 10 MHz (the ``make signoff`` run at commit 5bf33aa).

Each planted fault of ``signoff/ossira.toml``, ``signoff/bias_core.toml`` and
``signoff/output_stage.toml``
is applied to a copy of the project by the same runs, and each was caught:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``sign_swapped``
     - the sign bit's level shifter wired with its outputs swapped
     - ``vccd_first_steps``
   * - ``dac_bit3_sink_units``
     - the bit 3 sink leg with sixteen units instead of eight
     - ``vccd_first_steps``
   * - ``trim5_reset``
     - TRIM[5] reset to 1 in the trim register
     - ``logic_bench``
   * - ``layout_r1_r2_swap``
     - the tops of the R1 and R2 strings swapped in the layout script
     - LVS of bias_core
   * - ``layout_sink_bits_swapped``
     - the sink switches of DAC bits 3 and 4 on each other's code line in
       the output stage's layout script
     - LVS of output_stage
   * - ``lane_unit1_always_on``
     - unit 1's steering device of every lane with its gate on VSSA, so a
       disabled lane still sources 5 uA
     - ``vccd_late_lane_off``
   * - ``lane_delay_short``
     - every lane's delay capacitor cut to a tenth, so a lane leaves park
       before its park leg has settled
     - ``lanes_at_once_peak``


Trim yield
----------

``make yield`` (``model/trim_yield.py``) trims 10,000 samples of the fitted
model at each of tt, slow and fast, at 27 C and 3.3 V, with the procedure
above. Each sample scales the model's untrimmed current, step gain and range
ratio by normal draws from a fixed seed, with the sigmas that the trim bench
measured on the 30 mismatch samples of that corner, and gives the part eight
lanes, each off the part's current by a draw with the lane sigma and the
correlation between the two ranges that the same trim runs measured. The
step gain comes from ``make steps``, which runs the trim bench with its step
gain at codes +16 and -16; no row reads that figure, so sign-off leaves
those two transients out. The one code is found with ``ossira.trim`` on the
mean of the eight lanes, and every lane is read from the model in both
ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of untrimmed current, step gain, ratio, lane (20 / 5 uA)
     - Inside 1.0%, 20 uA range, lane 0 / every lane
     - Inside 2.5%, 5 uA range, lane 0 / every lane
     - Rejected
     - Worst error, 20 uA / 5 uA, lane 0 / every lane
   * - tt
     - 0.802%, 0.562%, 0.189%, 0.110% / 0.231%
     - 10,000 / 10,000 of 10,000
     - 10,000 / 10,000 of 10,000
     - 0
     - 0.855% / 1.191%, 0.855% / 1.767%
   * - slow
     - 0.825%, 0.584%, 0.187%, 0.109% / 0.229%
     - 10,000 / 10,000 of 10,000
     - 10,000 / 10,000 of 10,000
     - 0
     - 0.912% / 1.103%, 0.912% / 1.981%
   * - fast
     - 0.775%, 0.533%, 0.190%, 0.111% / 0.233%
     - 10,000 / 9,999 of 10,000
     - 10,000 / 10,000 of 10,000
     - 0
     - 0.918% / 1.199%, 1.015% / 2.256%

These figures come from ``make yield`` on the model cards of the
clean-clone CI run of ``signoff run signoff/ossira.toml`` at commit 05a3263
and on ``make steps`` run on the same commit, whose working tree then
differed from it only in documents and in the slow-ramp bench. The corners stand for the process spread, and the
samples spread only by mismatch about each corner, so the run has no
distribution of process between the corners. The untrimmed currents (16.691
to 23.345 uA) lie well inside the span of 15.27 to 28.99 uA, which is why no
sample is rejected. One part in 10,000 at fast has a lane at 1.015% after
trim, the tail of the lane spread on top of half a step. The transistor
runs of row ``trim_every_lane_20u`` (90 samples) reached 0.73% in that run
and 0.83% in the ``make signoff`` run at commit 5bf33aa. ``make steps`` and
``make yield`` were not run again at that commit.

.. figure:: plots/trim_yield.png

   Error after trim against the untrimmed current for the 30,000 samples,
   both ranges.


Plots
-----

``doc/plots.py`` draws the first four plots and the lane enable plot from the
output folder of one ``signoff run signoff/ossira.toml`` (``make plots``),
``model/trim_yield.py`` draws the yield plot (``make steps``, then ``make
yield``), and ``layout/plot.py`` draws the layout pictures (``make
pictures``). Each plot names its run by configuration and commit in its lower
corner, from the commit file that ``make signoff`` and ``make steps`` write
into their run folders, and each layout picture names the script and commit
that drew its GDS. Those in this document come from the run named under
Electrical characteristics.

.. figure:: plots/iout_temperature.png

   IOUT against temperature after trim at 27 C and 3.3 V, at each corner's
   process, supply and passives, in both ranges (``drift`` bench).

.. figure:: plots/trim_error.png

   Error after trim at 27 C and 3.3 V on the 30 mismatch samples at tt, slow
   and fast, in both ranges, with the specification's limits (``trim``
   bench).

.. figure:: plots/rejection.png

   Supply rejection against frequency, both ranges at codes 0, +31 and -31,
   with lane 0 alone enabled (upper panels) and all eight lanes enabled
   (lower panels) (``psrr`` bench). The specification's row is held at
   1 MHz, and the row ``psrr_band`` holds 40 dB at every point from 10 kHz
   to 1 MHz.

.. figure:: plots/startup.png

   IOUT and the voltages across R1 and R2 on a 10 us supply ramp, at each
   corner and both temperature ends (``ramp_fast`` bench).


Layout
------

Two cells are drawn: bias_core, the two cores with their start-up, and
output_stage, the summing mirror, the pout diode and gate line, the trim DAC
and the seven level shifters. lane_array, the eight lane legs, is a
schematic leaf and is not drawn yet; ``signoff/ossira.toml`` lists it as such.
``layout/bias_core.py`` and ``layout/output_stage.py`` draw them with
klayout.db, and ``make layout`` writes ``build/gds/bias_core.gds`` and
``build/gds/output_stage.gds``. Both import ``layout/kit.py``, one small
module of the kit's layers and of its contact, via and well stacks; each
leaf script keeps only its own floorplan and matching. bias_core is 260.2 um
wide and 184.7 um high.
Its PTAT PNPs form a 3 x 3 common-centroid group with Q1 in the centre of the
eight Q2 units, inside a ring of sixteen dummies, and Q3 sits in the centre
of a 3 x 3 array of eight dummies. R1 and R2 are interdigitated in one row of
36 res_high_po units (w = 1.41 um, l = 19.5 um) with a dummy at each end, and
the Sooch strings share a second row of the same unit. Each core's NMOS pair
is ABBA over BAAB, and its PMOS mirror is one row in the order DOODDOOD.
Each core's two MIMs to VDDA, the cascode gate bypass on pc (35 x 35 um in
the PTAT core, 59 x 59 um in the CTAT core) and the cancellation MIM on the
top of R1 or R2, share one met3 plate over its PMOS row, clear of the NMOS
rows and of the kick track.

Every matched row ends in a dummy at either end, spaced as the devices inside
the row are. A dummy has every terminal on its rail (VSSA for the NMOS
and the PNPs, VDDA for the PMOS) and shares no diffusion with a working
device, so LVS drops it as a shorted device. Every diffusion inside the
n-well lies at least 3 um from its edge, and every diffusion outside it at
least 3 um away. The kit models neither well proximity nor stress, so these
rules are the layout's own. ``layout/rules.py`` checks the well margins and
the PNP rings on the GDS, and ``tests/test_layout.py`` runs it.

.. image:: plots/bias_core_layout.png

``signoff run signoff/bias_core.toml`` finds no DRC error in the kit's
KLayout deck or in Magic's full rules, matches 199 devices and the six ports
of the schematic, and extracts 1769 fF of wiring capacitance on 48,062 um2.
The extraction is capacitance only. ``layout/plot.py`` draws each picture
from its GDS, with the ports named and a scale bar.

The output stage is drawn in rows of like devices between channels of met2
tracks. The pout diode is four W = 20 um fingers of the lane unit's L = 20 um
device under its L = 1 um cascode, between end dummies, so that the kit's
models give it the same device as every lane unit. A dummy carries one gate
for each gate of the stack beside it, of the same length. The DAC's units (W = 1
um) are arrayed from one table of unit counts per leg, the sink units (L = 16
um) in one row and the source units (L = 20 um) in another, each leg mirrored
about the row's centre between end dummies. Each core's copies form one row
between dummies. The nsum diode (A), its leg into pout (B) and the pref feeder
(C) share one NMOS row of W = 25 um fingers in the common-centroid order
AABBCCBBAA. Rf and the two line filters sit beside the mirror rows, in
their n-well at VDDA, so that the lines which must follow VDDA stay short and
off the substrate. The level shifters share one row, each input PMOS in an
n-well of its own at VCCD. Every diffusion lies at least 3 um inside its well,
and the rows of the mirror and the DAC and the shifters' NMOS have a tap strip
along both sides, which keeps every diffusion within 15 um of a tap.

.. image:: plots/output_stage_layout.png

``signoff run signoff/output_stage.toml`` (``make signoff`` at commit
5bf33aa) finds no DRC error in either rule deck, matches 290 devices and the
33 ports of the schematic, and extracts 7605 fF of wiring capacitance. Rf is
a string of 34 units of w = 0.35 um and l = 25 um, and the CTAT line filter
one of 32 units, each merged into one device by LVS. The cell is 432.85 um wide and 274.18 um high
(118,679 um2); it keeps the floorplan that it had with the output units, so
much of it is empty, and its compact redraw is the next piece of layout
work (design review, E4). lane_array is not drawn, so it has no size yet.
