Design failures
===============

Each failure met while designing the reference is kept here with its cause
and its fix, so that the same trap is not walked into twice.

Start-up follower too low at the slow corner
--------------------------------------------

The first start-up leg was an NMOS follower from VDDA into ``kick``. It left
the PTAT core off for more than 1 ms at slow (ss, 3.0 V, -40 C), because the
follower tops out near VDDA minus its body-affected threshold (about 1.83 V),
while ``kick`` must reach VGS plus VEB (about 2.13 V). Each leg now injects
through a PMOS driven by an inverter, and both cores start within 15 us at
every corner.

DAC units against the wide nsum device
--------------------------------------

A W = 1 um, L = 16 um NMOS mirrored from the W = 100 um nsum device carried
0.72 to 0.88 of its nominal 1% share, because the kit's narrow-width terms
give a unit less current per micron. The pref feeder is now one wide device
(W = 50 um) that tracks nsum, and the sink units mirror a local diode of
sixteen equal units (``nref``) fed from pref. PMOS units are all one
W = 1 um, L = 20 um instance for the same reason.

Sink legs stopped at the slow corner
------------------------------------

With their n-wells at VDDA, the PMOS switches of the sink legs had a
body-affected threshold of about 1.47 V, and at slow ``pout`` sits near
1.5 V, so the sink legs stopped below about 1.45 V. A sink code is exactly
what the slow corner needs. The sink-leg switches were then moved into
n-wells tied to ``pout``. They are NMOS switches now, for supply rejection
(see "Supply rejection at full code" below).

Supply rejection short with the first gate filter
-------------------------------------------------

With Cf = 1.8 pF the filter corner was 560 kHz, and the output gates lagged
VDDA by 2.3% at 1 MHz because ``pout`` itself carries the cores' ripple.
Rejection was 36.6 dB at typical against 40 dB. Cf is now 4.5 pF, which
keeps tau = Rf (Cf + Cgs) near 0.55 us for the ramp rows and gives 41.8 dB
at typical in the 20 uA range.

Untrimmed current below 19 uA
-----------------------------

With a resistor unit of w = 1.41 um, l = 20 um, the weights a1 = 1.75 and
a2 = 2.00 gave an untrimmed typical current of 18.99 uA. Scaling every core
resistor unit to l = 19.5 um raised it to 19.46 uA without moving R2/R1, so
the zero-slope point stays near 30 C.

False operating point after a transient
---------------------------------------

A ``dc temp`` sweep issued in the same ngspice run after a ramp
transient converged, at -40 C, to a point with the PTAT current 40% high.
Issued after ``reset`` the same sweep lands on the state that the ramp
reaches. Every bench now resets before a sweep.

Core NMOS drain-voltage error at slow
-------------------------------------

The NMOS pair of each core has no cascode, and at slow its drain voltages
differ by about 0.7 V (PTAT) and 0.85 V (CTAT), which moves the core current
by 0.6% and 0.9% against the 0.3% that the architecture budgets. Two series devices of
W = 200 um, L = 20 um only halve it. This is open. It moves the untrimmed
current and the supply sensitivity at slow, and the trim takes out the part
that is present at 3.3 V.

Operating point not seeded by optran
------------------------------------

The noise and loop benches issued ``optran`` and then ``reset``, which
clears it, so every operating point came from gmin stepping. Issued after
the reset, ``optran`` alone still gave no usable point, because it reads
each source at time zero, where the lane's supply ramps start at 0 V. With
the sources held at their final levels (``held=1`` in ``benches/lane.inc``)
the transient ran, but its last step sat 0.17% (100 ns steps) to 0.66%
(10 ns steps) off the settled current, so the 0.1% check against the ramp
transient failed. The cause is trapezoidal ringing that does not die out in
the held part of the transient. Both benches now set ``held=1``, then after
each reset ``option method=gear`` and ``optran 0 0 0 100n 40u 10u``, and the
operating point agrees with the ramp transient within 0.0001% at typical.

RANGE pin shorted to the range shifter's output
-----------------------------------------------

In ``cells/ossira.spice`` the port ``RANGE`` and the internal net ``range``
(the level shifter's output and the steering gates' line) are one node,
because SPICE names ignore case. The shifter therefore drives the pin
itself. With RANGE at 1.8 V through 1 kOhm, the pin sits at 1.832 V,
31.8 uA flows from VDDA back into the RANGE driver, the steering gates see
1.83 V in place of VDDA, and the VDDA current rises from 95.3 uA to
133.6 uA in the 5 uA range at typical. The range toggle bench showed it.
The internal pair is now ``range_hv`` and ``range_hv_n``. After the fix the
range toggle bench at typical gives 0.034 us back within 1% and a 0.64%
peak, the range ratio at code +16 is 0.0002% without mismatch, and the
VDDA current in the 5 uA range is 95.3 uA, as in the 20 uA range (supply
bench at typical with rng = 1).

Trapezoidal ringing in the short benches
----------------------------------------

In the range toggle and start-up release transients, trapezoidal
integration left IOUT alternating by 0.2% from one point to the next in the
5 uA range, and a current of 0.19 uA alternating in sign through the 0 V
source ahead of a large NMOS load. Neither decays. The range toggle deck now
uses Gear integration, and the release bench takes its legs from a DC sweep.

Start-up release read from a swept transient
--------------------------------------------

Sweeping the start-up legs in a transient at 20 mV/us gave a PTAT release
ratio of 54.9% at slow and -40 C, and 54.0% at 10 mV/us, against 52.3%
from a DC sweep, because the sense node and the release stage lag the
ramp. A DC sweep with the cores in the netlist costs about 6 ms a step and
can land the cores in a false state. The bench now reads the cores from a
ramp transient, then switches their supply off and sweeps the legs in DC,
first in 10 mV steps and then in 0.2 mV steps across the releases.

Operating point not taken from the transient
--------------------------------------------

The psrr bench issued ``optran`` once and then ``reset`` before each
operating point. In this ngspice, ``reset`` reloads the circuit and restores
the default ladder of Newton iteration, gmin stepping and source stepping, so
every operating point came from gmin stepping and the seed was never used.
Issuing ``optran`` after ``reset`` exposed two more traps:

- The transient op evaluates PWL sources at time zero, where the lane bench
  holds the supplies and pins at 0 V, so the reference stayed off.
- With trapezoidal integration the last point carries a ringing capacitor
  current. IOUT read at the operating point missed the ramp transient's by
  0.08% to 0.85% at slow_lowres, while every node voltage agreed within 1 uV.

The psrr bench now sets ``optran 0 0 0`` and gear integration after each
``reset`` and holds every source at its final level with ``held=1``. Its post
script fails the run unless the log shows 18 operating points from a
transient and no gmin or source stepping. The noise and loop benches met
the same traps (the entry "Operating point not seeded by optran" above), and
all three hold their sources through the same ``held`` parameter of
``benches/lane.inc``.

Latch-up tap distance in the first layout
-----------------------------------------

The first draw of bias_core had one substrate tap beside the NMOS rows and
one well tap above the PMOS band. Magic's full rules flagged 42 N-diffusion
places more than 15 um from a P-tap (LU.2) and 56 P-diffusion places more
than 15 um from an N-tap (LU.3), because the NMOS rows are about 100 um long
and the PMOS cascode row sat 21 um below its tap. Tap strips now run below,
between and above the NMOS rows, and a well tap runs under the PMOS rows.
They are contacted in li only, so the met1 stubs of the channels cross them.

Substrate tap too close to the NMOS row
---------------------------------------

The tap strip under the lower NMOS row was drawn 0.3 um from its diffusion,
and Magic requires 0.37 um from a high-voltage N diffusion to a P-tap
(diff/tap.15b). The strip now sits 0.5 um away.

Contacts where tap strips meet
------------------------------

The horizontal tap strips began their contact rows inside the vertical tap
beside the NMOS rows, so licon, li and met1 shapes of the two overlapped
(licon.1, licon.2, li.3, met1.2). The horizontal rows now start clear of the
vertical strip, which the shared tap and li still join.

Probes lost on the extracted core
---------------------------------

On the extracted bias_core, ngspice could not find
``v(xdut.xcore.xptat.r1_top)``. signoff renames ``x1.n`` to ``x1_n`` only
where the extracted cell's instance is at the top of the deck, and bias_core
sits inside ``xdut``. The ends of R1 and the top of R2 are now ports of
ptat_core and ctat_core, so the benches probe ``xdut.xcore.r1_top``,
``xdut.xcore.r1_bottom`` and ``xdut.xcore.r2_top`` on the schematic and on
the extraction alike.

Supply rejection at slow_lowres
-------------------------------

With slow transistors and low-resistance passives (ss, 3.0 V, -40 C, low R
and C) the 20 uA range at code 0 reached 38.7 dB against 40 dB. The CTAT
gate line carried about 6.6% of the supply ripple, and Rf Cf of the gate
filter was 0.39 us there against 0.66 us at slow. Ideal filters on the core gate
lines at the sum mirror brought it to 45.6 dB, and ideal filters on the
cascode gate lines added only 0.2 dB. The attempts below were run with the
lowest of codes 0, +31 and -31 at slow_lowres and ``ramp_fast`` at slow,
where the first cut settled in 15.0 us.

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 25

   * - Attempt
     - Rejection, code 0 / +31 / -31 (dB)
     - Settling at slow (us)
     - Result
   * - Cf doubled to 11.5 pF
     - 44.3 / 43.4 / 43.1
     - 20.0
     - dropped, no settling margin
   * - 200 kOhm from each core gate line to its copies, whose Cgs (about
       0.9 pF) ties the far end to VDDA
     - 43.7 / 42.8 / 42.0
     - 15.2
     - dropped for the longer resistor
   * - 400 kOhm, as above
     - 46.7 / 44.8 / 44.0
     - 15.5
     - kept
   * - 400 kOhm, and the body terminals of the line filters and of Rf on an
       n-well at VDDA instead of VSSA
     - 49.9 / 47.0 / 46.2
     - 15.6
     - kept
   * - as above, and a 1.8 pF MIM from each filtered line to VDDA
     - 50.5 / 46.1 / 45.9
     - 19.7
     - dropped, the PTAT start-up took 15.9 us instead of 11.3 us
   * - 800 kOhm, with the n-well
     - 51.0 / 46.6 / 46.2
     - 16.4
     - dropped, no gain at full code

The noise row moved from 0.025% to 0.031% of 20 uA at typical with the
400 kOhm filters.

Supply rejection at full code
-----------------------------

With the line filters in place, the fast corner (ff, 3.6 V, 105 C, low R and
C) still gave 43.0 dB at code +31 and 42.4 dB at code -31 against 47.7 dB at
code 0, because ``pout`` carried twice the ripple at full code. Ideal
filters on ``pref``, ``pref_c`` and ``nref`` moved these cases by 0.3 dB at
most, so the DAC's reference lines were not the cause. The PMOS switches of
the sink legs were. Held at 0 V when on, they tied the gate capacitance of
124 um of switch width from ``pout`` to VSSA at code +31, and the T
switches, on at code -31 as well, did the same with the sink legs idle. Gates that follow VDDA gave 49.7 dB
and 46.0 dB in an ideal test.

The sink switches are now NMOS, W = 4 um, L = 0.5 um, driven by ``s_n`` and
``t`` to VDDA when on, so their channel charge follows the supply. They carry
16% of Isum at most and stay fully on at slow, where ``pout`` sits near 1.5 V
and codes +31 and -31 still give 1.310 and 0.690 of the code-0 current. The
source switches went from W = 4 um to W = 1 um, the least gate at 0 V next to
``pout``. Fast went to 49.3 / 49.1 / 47.3 dB.

With an ideal output gate, code -31 at fast still reaches only 51.8 dB. The
rest comes through the output cascodes and the junctions on IOUT, and it is
largest at code -31, where the lane diode carries the least current. The 50 dB
stretch goal is not met at tt and fast.

Rejection lost on the extracted core
------------------------------------

Before the line filters and the NMOS sink switches, the ``psrr`` bench gave
38.7 dB at slow_lowres on the schematic and 37.9 dB with the extracted
bias_core, against 40 dB. At tt the extraction cost about 1 dB (45.3 to
44.2 dB). The extraction adds about 25 fF from each core's ``pc`` line to
VSSA, which is the path for supply ripple that the cascode bypass capacitor
in each core works against. With both repairs above and the extracted core,
the lowest case gives 49.9 dB at tt, 53.5 dB at slow, 48.7 dB at fast and
49.5 dB at slow_lowres in the whole ``signoff run`` of the README.

Co-simulation running on without its register
---------------------------------------------

When d_cosim cannot load its library, ngspice prints one message and runs the
transient on with the register's outputs at 0, so the pins stay at code
000000. When the compiled register file is missing, Icarus waits and the run
never ends. The ``cosim`` deck now compares the pin levels with the written
codes and prints an error line when they differ, and ``make cosim`` compiles
the register into build/cosim, where signoff refuses a missing file before
the run starts.

Output conductance lost in six printed digits
---------------------------------------------

The first model fit read its single points through ``echo "$&name"``, which
prints six significant digits, 0.1 nA at 20 uA. The output conductance comes
from two currents that differ by about 0.15 nA when the IOUT pin is raised by
0.5 V, so the fit returned 4e-10 S, two counts of the last digit, and the
range ratio came out as exactly 4. The settled currents are now printed with
``print`` at twelve digits. ``meas`` itself keeps seven, so the output
conductance (3e-10 S at tt) is still known only to about 7%, which is far
below anything the model's agreement can see.

One parameter for each altermod
-------------------------------

ngspice's ``altermod`` takes only the first parameter of a line such as
``altermod ossira_fitted a1=1.9 ratio=3`` and leaves the rest unchanged,
without a message. The first yield run therefore drew a new range ratio for
no sample, and the 5 uA error after trim equalled the 20 uA error. The yield
run now gives each parameter its own ``altermod`` line.

Supply rejection dip below 1 MHz
--------------------------------

Swept from 1 kHz to 100 MHz, the rejection fell to a minimum between 150 and
300 kHz while the 1 MHz point sat on a local maximum. On the schematic the
lowest of the six cases was 43.6 dB at tt, 40.6 dB at slow, 42.3 dB at fast
and 36.5 dB at slow_lowres (20 uA range, code +31, 266 kHz), in runs
/work/runs/psrr/base_CORNER.

The cause is each core's ``pc`` node. It follows VDDA but carries 0.2 to
0.35 pF to VSSA: the drain of the NMOS pair device XMN2, whose gate-drain
capacitance grows from 4 fF at tt to 74 fF at slow_lowres as its drain
nears triode at 3.0 V, and the cascode gates of the copies. The ripple
current of that capacitance runs through Rb into the core's diode, and the
loop turns 1 uA of it into a 31% change of the PTAT current below 100 kHz.
The injected current rises with frequency until the loop itself rolls off
above 300 kHz, which makes the trough. Four repairs were tried, and the
last is kept:

#. The cascode bypass XCPC was raised from 1 pF to 20 pF. The band minimum
   at slow_lowres rose to 44.4 dB, but the bypass slows the loop, and the
   10 us ramp took 28.5 us at slow and -40 C and 35.6 us at 105 C to settle
   within 1% (/work/runs/psrr/a1_psrr_slow_lowres, a1_ramp_fast_slow).
#. A MIM from VDDA to the top of R1 (0.49 pF) and of R2 (0.81 pF) was added,
   which feeds the loop a ripple current of the opposite sign. It nulled
   the trough at slow_lowres (49.8 dB), but over-cancelled at tt, where
   XMN2 is well saturated: 40.7 dB in the band and 43.9 dB at 1 MHz
   (/work/runs/psrr/cx1_slow_lowres, cx1_tt).
#. Both, sized between the corners: XCPC of 5 pF in each core, and
   cancellation MIMs of 0.36 pF on R1 and 0.49 pF on R2. The band minimum
   was 46.8 dB at tt, 51.3 dB at slow, 45.6 dB at fast and 45.5 dB at
   slow_lowres (/work/runs/psrr/a3_psrr), but the PTAT core then took
   15.5 us to settle at slow and 105 C, against 10.6 us before
   (/work/runs/psrr/v_core, b_core).
#. The PTAT bypass was brought back to 2.5 pF and the CTAT bypass raised
   to 7 pF, with cancellation MIMs of 0.39 pF and 0.53 pF. The band minimum
   is 46.3 dB at tt, 51.2 dB at slow, 45.3 dB at fast and 45.7 dB at
   slow_lowres, and the core settles within 13.2 us at slow and 105 C
   (/work/runs/psrr/a5_psrr, a5_core). The row ``psrr_band`` holds 40 dB
   at every corner. Because the cancellation depends on the headroom of
   XMN2, the bench was also run at crossings of supply and temperature
   (fast at 3.0 V and at -40 C, slow_lowres at 3.6 V, tt at -40 C and
   105 C, slow and slow_lowres at 105 C), where the band minimum stayed
   between 45.2 and 47.7 dB (/work/runs/psrr/cross).

With the cores quiet, the 1 MHz point at code -31 is set by the output
stage's own path: 48.7 dB at tt and 47.4 dB at fast, against 53.7 dB and
52.9 dB before, when a larger core term happened to cancel part of it. The
50 dB stretch at 1 MHz is therefore missed at tt and fast on the schematic.
A smaller cancellation raises the 1 MHz point by about 2 dB but drops the
band minimum below 45 dB at slow_lowres.

Thousands of operating points in one ngspice process
----------------------------------------------------

The yield run at first sent all 30,000 operating points of a corner to one
ngspice process. Each ``op`` leaves a plot behind, and the rate fell from
about 200 to under 60 points a second. Destroying each plot was not enough
on its own. The run now destroys every plot and starts a new ngspice process
for each batch of 500 samples, and a corner of 10,000 samples takes about two
minutes.

Matched rows at the well edge
-----------------------------

The first drawn core ended its matched rows without dummies, put the first
PMOS stack of each core 1.5 um inside the n-well, and placed every Q2 on the
edge of a 3 x 3 PNP array. The kit models neither well proximity nor stress,
so no run could show the error, while a 1% PMOS mirror error in the PTAT
loop adds about 15 ppm/K that trim cannot remove. Each NMOS row and PMOS
mirror row now ends in a dummy on its rail at either end, every diffusion is
at least 3 um inside the n-well or away from it, Q1 and the eight Q2 sit
inside a ring of sixteen dummy PNPs, and Q3 inside a ring of eight. The cell
grew from 247.25 x 148.34 um to 260.20 x 150.97 um and its wiring from
1538 fF to 1723 fF, and the slowest core start-up moved from 11.777 us to
11.782 us (slow, -40 C, against 20 us). The figures come from
``signoff run signoff/bias_core.toml`` before and after, with output in
/work/runs/core/before/signoff and /work/runs/core/repair.

MIM top plates counted as wiring
--------------------------------

With the larger bypass MIMs and the new cancellation MIMs drawn with a full
met4 plate over each capm, Magic extracted the met4 over the met3 bottom
plate as wiring capacitance beside the MIM. That gave 16.9 fF from r1_top
and 23.3 fF from r2_top to VDDA, 4.7% of each cancellation MIM, and 229 to
230 fF on each pc. met4 now covers only a strip along one edge of each capm,
which leaves 3.5 fF and 5.0 fF on the tops of R1 and R2 and 20 to 21 fF on
pc. The MIMs were also lifted off the upper channel, because there the VDDA
plate put 11 fF more on kick. Output is in /work/runs/core/mim (full plates)
and /work/runs/core/mim2.

Rejection trough on the extracted core
--------------------------------------

With the settled MIMs drawn, the band minimum of the psrr bench moved from
the schematic's figures to these on the extraction: 46.3 to 48.3 dB at tt,
51.2 to 51.9 dB at slow, 45.3 to 47.2 dB at fast, and 45.7 to 42.7 dB at
slow_lowres (20 uA range, code +31, 211 kHz). The extraction adds about
25 fF of wiring from each pc line to VSSA, as the first drawn core did,
whose ripple current adds to the part that the cancellation MIM takes out.
slow_lowres is left short of cancellation while tt and fast gain. The row
``psrr_band`` still holds 40 dB at every corner. Output is in
/work/runs/core/psrr_final_schematic and /work/runs/core/psrr_merged_layout.

With output_stage drawn as well, the band minimum fell to 42.9 dB at tt,
44.8 dB at slow, 41.3 dB at fast and 40.0 dB at slow_lowres, each at 20 uA
and code +31 (/work/runs/main/final/ossira/spec/psrr). Capacitors were
deleted in groups from copies of the flat deck (/work/runs/psrr2/exp, case
20 uA, +31). No single net was the cause. Without any extracted capacitor
of output_stage, fast gave 47.9 dB and slow_lowres 43.1 dB, and without
those of bias_core, 41.0 dB and 41.7 dB. Inside output_stage most of the
loss came from capacitance between nets that follow VDDA (pout, pout_c,
pref, pref_c, the output gate and the filtered core gate lines) and VSSA,
nsum, nsum_c or nref. Without those 36 capacitors fast gave 45.3 dB. The
filtered gate lines carry only about 10 fF of it, but behind 400 kOhm it
cost 1.1 dB, and pout_c had 42 fF to nsum and nsum_c, where their spines
and tracks ran side by side. The pc lines inside output_stage carry under
1 fF to VSSA.

The cancellation MIMs and Cf could not be tuned alone: slow_lowres is short
of cancellation on both extractions, while tt and fast are over-cancelled,
and raising both MIMs by 20% in area gained 1 dB at slow_lowres and lost
0.4 dB at fast. The PTAT MIM moves slow_lowres about three times as far as
it moves fast, the CTAT MIM about twice. Three changes were kept:

#. In output_stage the spines are grouped by the rail that each net
   follows, with two empty pitches between the groups, and the channels of
   the NMOS stacks and of the copies keep an empty lane between the tracks
   of the two groups. The capacitance of that group of pairs fell from
   207 fF to 162 fF, and fast rose from 41.3 dB to 42.1 dB
   (/work/runs/psrr2/spines_psrr_fast, lanes_psrr_fast, lanes2_psrr_fast).
#. The cancellation MIMs went from 13.9 um to 16.5 um square in the PTAT
   core and from 16.1 um to 17 um in the CTAT core.
#. Cf went from 53.5 um to 58 um square. The 10 us ramp then settles in
   18.8 us at slow and -40 C, against 17.8 us.

The band minimum is now 43.8 dB at tt (335 kHz), 42.3 dB at fast
(355 kHz) and 42.4 dB at slow_lowres (211 kHz), each at 20 uA and code +31
(/work/runs/psrr2/final). The 45 dB target is not reached at fast and
slow_lowres. These were tried and left out: a CTAT bypass of 75 um square
gained 0.4 dB at slow_lowres but took the ramp to 19.9 us, Cf of 62 um took
it to 19.6 us, and line filters of 510 kOhm gained under 0.1 dB. The
remaining loss at fast is the capacitance to VSSA of pout and pout_c (64
fF, whose resistor string and tracks lie over the substrate),
of pref and pref_c (32 fF), and of the filtered gate lines and the output
gate (4 fF each).

Summing weights that move with the current at fast
--------------------------------------------------

The model's weights are fitted with one core's copies held off at the output
stage, so the stage carries half its current. The model bench compares IOUT
with both cores on against the sum of the two halves, and at fast (ff,
3.6 V, 105 C) the halves add up to 0.121% more than the whole (row
``model_weight_move``, limit 0.1%). Operating points of the block deck at
-40 C and 105 C show why: each mirror in the path from nsum to IOUT adds a
few nA of its own, 14 nA in all with both cores on and 19 to 22 nA with one,
so the error is an offset rather than a change of gain. Three attempts,
each a model bench at fast (``signoff sim signoff/ossira.toml model
--corner fast``) on the schematic of output_stage:

1. Compare every current at one pin voltage, moved along the output
   conductance, because the pin falls 0.075 V at half current. 0.114% became
   0.121%, so the pin is not the cause.
2. The copies' PMOS cascodes from L = 1 um to L = 2 um, for less output
   conductance into nsum_c, which falls 0.14 V at half current. 0.128%.
3. The nsum diode's and the nsum leg's NMOS cascodes from L = 2 um to
   L = 8 um. 0.140%.

Neither cascode change helped, so both were left out, and the row stayed
open at fast: 0.121% on the schematic of output_stage, and 0.117% on both
extractions in the sign-off run, against 0.072% to 0.092% at the other
corners. The model still agreed with the transistors within 0.12% at every
corner, far inside the 1% of row ``model_agreement``, because the offset is in
both the fitted sweeps and the compared ones.

With the eight-lane array the mirror from the pout diode to the lanes uses
units at a 0.55 V overdrive, and the pout diode and every lane unit stood
only about 0.1 V clear of triode at tt, so their output conductance made
the mirror's gain move with the current. The row gave 0.083% at tt and 0.105% at fast on the schematics
of both leaves. A fourth attempt lengthened the resistor string that sets
the cascode bias pout_c, which moves both devices further from triode.
Eight units (about 36 kOhm) gave 0.070% at tt and 0.081% at fast on the
schematics, but 0.101% at slow_lowres, where four units gave 0.066%; six
units (about 27 kOhm) gave 0.070% at slow_lowres and 0.086% at fast
(``signoff sim signoff/ossira.toml model --corner CORNER --schematic``). The
string is six units long, and the row is met on both extractions in the
sign-off run. The longer string costs the nsum leg's NMOS cascode some
headroom: with eight units it had 0.34 V across it at slow with code +31.

Output stage rows without latch-up taps
---------------------------------------

The first drawing of the output stage tapped each row only at its left end.
Magic's full rules then found 209 n-diffusions and 307 p-diffusions more than
15 um from a tap of the other kind (LU.2, LU.3), because the rows reach 450 um,
and two nets' tracks sat 0.1 um apart where the IOUT channel overlapped the
channel of the core copies (run folder /work/runs/stage/drc1). Each row now
has a tap strip above and below it, contacted in li so that the stubs cross
it, and IOUT shares one channel with the copies' gate lines, with VSSA
between them.

Output stage fingers lost in the layout
---------------------------------------

The first LVS of the output stage found the core copies and the pout diode
one finger wide: XMP1 was W = 8 um in the layout against 56 um in the
schematic, and XMD1 W = 9 um against 72 um (run folder
/work/runs/stage/lvs1). The layout script takes a device's finger count from
its list of source or drain nets, and those rows gave one net instead of a
list. Each now lists one net for each finger.

Gate line on the substrate in the drawn output stage
----------------------------------------------------

The first drawing of the output stage placed Rf, Cf and the line filters far
from the mirror, so the output gate line crossed most of the cell over the
substrate and gathered 32 fF to VSSA, where it must follow VDDA. The extracted
stage then gave 40.5 dB of rejection at 1 MHz at fast against 52.9 dB on the
schematic (run folders /work/runs/stage/run1 and
/work/runs/stage/stage_fast_schematic), and the same netlist without the gate
line's wiring capacitance gave 46.3 dB. Rf, Cf and the two line filters now
sit beside the mirror rows in their n-well at VDDA, the gate line has 4.9 fF
to VSSA, and the rejection at fast is 45.6 dB
(/work/runs/stage/stage_fast_v2).

Rejection above 1 MHz on the drawn output stage
-----------------------------------------------

With the output stage a schematic, the psrr bench gave 32 to 34.5 dB at
10 MHz and 19 to 20 dB at 100 MHz. On its extraction it gives 27 to 30 dB and
16.4 to 16.9 dB (``signoff run signoff/ossira.toml``, figures
``rejection_10mhz_db`` and ``rejection_100mhz_db``), because the drawn
wiring adds capacitance from IOUT and the steering nodes to nets that follow
VDDA, beyond the roughly 70 fF of the schematic's devices. These figures
have no row. The datasheet gives the first-order filter that a lane's local
mirror needs against them, worked out from the extracted sweeps.

Dummies longer than the kit's models
------------------------------------

When the pout diode became eight W = 10 um fingers of an L = 20 um device
under an L = 1 um cascode, the layout script still drew each end dummy as one
gate over the whole stack, 20 + 0.29 + 1 = 21.29 um long. DRC and LVS passed,
because LVS drops a dummy as a shorted device, but every bench on the
extraction stopped at once: ngspice found no pfet_g5v0d10v5 model bin for
L = 21.29 um (``signoff sim signoff/ossira.toml loop --corner fast``, and
every other bench tried at the same time). Each dummy now carries one gate
for each gate of its stack, of the same length, all on the rail.

Clock edges lost in the co-simulation bursts
--------------------------------------------

The first clock in bursts was built from PULSE sources. ngspice drops the
breakpoint at the top of every rising edge of a PULSE source after its first,
so those edges were not resolved as the free-running clock's were. The
bursts are now written out point by point in one PWL source, on the 100 ns
grid of the free-running clock, so every edge falls where it fell before,
relative to reset, write and the code (``benches/cosim.sp``).

Lane names that differ only in case
-----------------------------------

The first lane leg called its shifted enable pair ``en`` and ``en_n`` beside
the port ``EN``. SPICE names ignore case, so the port and the shifter's output
were one node and the enable never shifted to VDDA. The pair is now
``lane_on`` and ``lane_on_n``, and the cell says why beside the shifter.

A disabled lane read on the diode's side
----------------------------------------

The first lane-off figure read the current into each disabled lane's diode.
After the power-up transient that diode and its route still discharge, so
the figure held the load's own tail, not the current that the reference
sources. The lanes' sources now sit at the pins, on the
reference's side of the route (``benches/lanes.inc``), and the figure is the
pin current alone. The first late-VCCD lane-off figure made the same slip on
lane 0, whose source sits on the diode's side: it read 0.63 to 1.02 nA at
slow, fast and the ss, 3.0 V, 105 C crossing, against 0.084 nA at that
crossing read at the pins of lanes 1 to 7, as the row now does.

A pout diode drawn in other fingers than the lane units
-------------------------------------------------------

The schematic gives the pout diode four W = 20 um, L = 20 um devices, the
lane unit's size, so that it and every lane mirror 1:1. The layout drew it
as eight W = 10 um fingers. LVS passed, because it merges parallel devices
of one length, but the kit's models give a 10 um wide device another
threshold and mobility than a 20 um wide one, so the extracted mirror was
off by 0.31%: lane 0 gave 19.398 uA at tt on the extraction against
19.459 uA on the schematic at code 0, and the error moved with the current,
which doubled the summing weights' move between half and full current
(``model_weight_move`` 0.19% at tt, ``signoff sim signoff/ossira.toml model
--corner tt``). The diode is now drawn as four W = 20 um fingers, and the
extraction gives 19.459 uA, as the schematic does.

Floating enables in the VCCD-first bench
----------------------------------------

When the lanes came in, every bench was given the eight loaded lanes of
``benches/lanes.inc`` except ``vccd_first``, which kept its own lane 0 load
and left EN7 to EN0 and IOUT1 to IOUT7 unconnected. The first clean-clone CI
run (``signoff run signoff/ossira.toml``, commit c14db96) then gave 28.9 and
31.8 steps for code +16 at fast and slow (row ``vccd_first_steps``, 15 to
17): with floating enables the lanes' state before and after the late VDDA
was undefined. The bench now includes the eight loaded lanes with each EN pin
following VCCD, and gives 16.00 steps at slow and 16.01 at fast
(``signoff sim signoff/ossira.toml vccd_first --corner slow``).

Every lane after trim at fast
-----------------------------

Row ``trim_every_lane_20u`` holds every lane within 1.0% after the code found
on lane 0. Lane 0's own error after trim reaches half a step, 0.5%, and
another lane differs from lane 0 by the spread of two lanes of four output
units: 0.11% sigma a lane, measured inside the trim bench at slow and fast.
Over 90 samples of seven lanes the worst came to 1.005% at fast (sample 29)
in the first clean-clone CI run (commit c14db96), and 0.98% at slow. Three
attempts, each on one unit alone on the mismatch set at tt:

1. Wider units at L = 20 um (W = 24, 26, 28 um, ``make unit``): 0.221% to
   0.222% against 0.220%. The kit's mismatch model gives no gain with width
   at this length.
2. Each unit split into two W = 10 um or four W = 5 um devices: 0.232% and
   0.226%. No gain.
3. Each unit as two W = 20 um, L = 20 um devices in series: 0.125%, but VSG
   rises by 0.26 V and the gate area doubles, so both gate-line limits of the
   design review (B2) fail.

The row stayed open at 1.005% against 1.0%, with the lane match rows met
(0.5% and 1.0%) but over their aims (0.3% and 0.6%).

The trim procedure now finds the one code on the mean of the eight lanes,
each read on its own pin (datasheet, Trim procedure). Lane 0's spread no
longer enters the other lanes' errors, and each lane is off by half a step
at most plus its own distance from the mean. The trim bench on the
mismatch set at tt, slow and fast, 30 samples each (``signoff sim
signoff/ossira.toml trim -j 3``, commit 845241d-dirty), gives a worst lane
of 0.902% at fast (sample 5), 0.586% at slow and 0.661% at tt, so the row is
met. In the 5 uA range the worst lane is 1.125% at fast against 2.5%, and
lane 0 alone stays within 0.66% and 0.93% in the two ranges (rows
``trim_error_20u`` and ``trim_error_5u``).

Seven lanes switched at once
----------------------------

With lanes 1 to 7 disabled and enabled together, lane 0 moved by 26% at tt,
slow and fast (design review, F1). Each lane's four units move about 0.86 pC
of gate charge as they enter or leave triode, and the shared gate line took
it through about 30 kOhm. Slowing the steering alone could not help, because
seven lanes need a transition of about 14 us for 5%, and the lane must be on
within 15 us.

Each lane now parks its unit gates on a park leg of its own while its
steering turns on or off, and moves them to the gate line only once the leg
has settled. The first cut still gave 32% at enable (scratch runs of the
seven-lane case on the extracted leaves of commit 845241d, ngspice on
signoff's tt header). Three paths were left, and each was closed in turn:

1. The cascodes, still on pout_c, moved about 0.2 pC a lane, which reached
   the pout diode through its bias string. Their gates are now parked too,
   on a poly string below the park leg that copies pout_c.
2. The starved pull-up of the delay took its gate from the gate line, so its
   own triode charge landed there. It now runs from VDDA through two long
   PMOS with their gates at VSSA.
3. The park leg was mirrored through a W = 2 um replica, and the narrow
   device put park 45 mV below the gate line at tt. Both replica and park
   diode are now 6 um wide, and park sits within 0.3 to 3.5 mV of the line.

The same scratch runs then gave 1.2% at tt, 1.3% at slow and 2.3% at fast
with seven lanes.

Lane 0 late after a slow steering edge
--------------------------------------

While the cascodes were not yet parked, the steering gates were starved to a
microsecond-long edge, with a MIM to VDDA so that a disabled lane stayed off
at power-up. The starved pull-down had no current until the reference ran,
so an enabled lane came on about 5 us after the cores, and settling after
the 10 us ramp reached 21.0 us at slow and 105 C (``signoff sim
signoff/ossira.toml ramp_fast --corner tt,slow,fast``). With the cascodes
parked the edge no longer matters, and the steering gates are driven by
static CMOS from the enable shifter.

Settling with lane 0 alone
--------------------------

Every lane used to power up conducting, because its steering gate's MIM held
it at VSSA, and the disabled lanes turned off together once the reference
had started. With lane 0 alone enabled, settling after the 10 us ramp took
22.3 us at slow and -40 C and 23.4 us at slow and 105 C (design review, G2).
Disabled units also sat in triode on the gate line and added about 10 pF.

A disabled lane's steering gates now follow VDDA from the start of the ramp,
and its unit gates sit on park, off the gate line. The delay capacitor is
split, 0.3 of it to VDDA, so that an enabled lane leaves park before the
reference has any current. With the delay's pull-up first from VDDA through
one long PMOS, an enabled lane left park too early after an EN edge and
lane 0 moved 9.5% at fast with seven lanes. Two in series, with the split
capacitor, give 3.4 to 5.9 us after an EN edge and reach the line before the
cores start at power-up. ``ramp_fast`` at every corner (``signoff sim``,
working tree at commit a89bde2) then gave 17.8 us at slow and 105 C
with eight lanes and 15.3 us with lane 0 alone.

CI past 30 minutes with the park legs
-------------------------------------

The park legs, their delay and their switches add about 30 devices to each
lane, and every bench of the whole reference carries all eight lanes. One
trim sample then took 45 s against 17.5 s at the commit before the change
(``signoff sim signoff/ossira.toml trim --corner tt --samples 2``, both on
an otherwise idle machine), and ngspice spent 3.7 ms an iteration against
2.5 ms on a 60 us power-up transient at tt. The first clean-clone CI run of
the change took 42.7 min (commit e87b03a), 8.9 min of it in planted faults,
which signoff runs one at a time.

Three changes brought it down, none dropping a corner, row, sample or fault.
The DAC, sign and lane faults moved to the VCCD-first and late-VCCD benches,
which run at two corners in about 20 s each, so the fault stage fell from
532 s to 108 s. The seven-lane case runs one transient, and the two- and
four-lane cases for the datasheet moved into the lane enable bench, which
the planted enable fault does not rerun. The slow ramp lets its step grow to
5 us along the millisecond ramp. Two logic inverters a lane were also
dropped, because the delay node drives the gates directly. The clean-clone
CI run at commit 602b07f took 31.2 min with an empty HOME, and the one at
commit 78a510d, whose circuit and benches are the same, took 29.3 min with
the same figures. So the run sits at the 30 minutes aimed at, within the
spread from one run to the next. The model bench starts last in signoff's
order of rows and runs alone on half the cores for its last two and a half
minutes, which is where a further cut would pay.

NMOS switches alone on pout_c
-----------------------------

To save devices, the gate and cascode switches of each lane were tried as
single NMOS devices, since the gate line and pout_c lie at least 1.5 V below
VDDA. Seven lanes switched together then moved lane 0 by 4.8% at tt and 5.5%
at slow (scratch runs of the seven-lane case on signoff's headers), against
1.9% and 2.3% with complementary pairs. pout_c holds only a few hundred fF,
and the NMOS gates' 3 V swing, no longer cancelled by a PMOS beside it,
coupled through their overlap capacitance onto it. The switches are pairs
again, and the delay node drives the lane's gates directly in place of two
sharpening inverters.

Supply rejection with lane 0 alone
----------------------------------

A disabled lane parks its unit gates off the gate line, so with lane 0 alone
enabled the line held about a quarter of its eight-lane capacitance behind
the same Rf, and its time constant fell from 0.85 us to 0.21 us at tt. The
gate filter then passed the ripple that the cores' copies put into pout. With
lane 0 alone, 20 uA range and code +31, the ``psrr`` bench gave 36.98 dB at
1 MHz and 36.13 dB at 596 kHz at tt, and 38.47 dB and 38.42 dB at
slow_lowres, against 46.42 dB and 41.93 dB with all eight lanes at tt
(``signoff sim signoff/ossira.toml psrr``, commit 8397985). The bench had
enabled all eight lanes in every case, so it never saw this. It now runs
lane 0 alone as well.

The attempts below were scratch ngspice runs of that case on signoff's
headers with both leaves extracted and the circuit edited in the netlist.
Every row after the second keeps the lane shares. The first five rows ran
on the extraction of commit 0084927, the last on that of commit 5bf33aa.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Lane 0 alone, fast: 1 MHz / band minimum (dB)
     - Result
   * - none (the circuit as it was)
     - 36.44 / 35.62
     - tau 0.20 us
   * - a share of the filter resistance in each lane, switched with its
       gates, Rf 0.43 MOhm as a keeper, Cf 3 pF
     - 43.03 / 39.40
     - tau 0.62 us at fast, 0.69 us at tt; the band is short at fast
   * - the same with a 0.87 MOhm keeper and Cf 4.2 pF
     - 45.02 / 40.81
     - dropped, tau at slow 0.99 us with lane 0 alone and 0.90 us with
       eight lanes
   * - a 1 pF MIM from each copies' filtered line to VDDA
     - +1.1 dB in the band
     - dropped, settling at slow and 105 C 19.6 us against 17.8 us, because
       the PTAT start-up slowed from 12.7 to 14.6 us (schematic)
   * - the CTAT line filter from 400 to 800 kOhm
     - +0.3 dB in the band
     - kept, 0.5 us more settling at slow; the PTAT line gained nothing
   * - the estimated routes of the gate line and pout into lane_array over
       VDDA instead of VSSA
     - +1.0 dB in the band, +2.0 dB at 1 MHz
     - kept

With few lanes the gate line is a high impedance, so its own wiring to VSSA
counts for more than with eight. The time constant with lane 0 alone moves
about 1.25 to 1 between slow and fast, with the poly and the MIM corners,
while with eight lanes the pout diode's 1/gm and the poly move the other way
and cancel. So it cannot be raised at fast without passing 0.9 us at slow,
and the band minimum with lane 0 alone stays about 0.5 dB below the
eight-lane figure at fast and slow_lowres.

Each enabled lane now joins its own share of the filter resistance, so the
line's resistance rises as its load falls. With the CTAT line at 800 kOhm
and the two routes over VDDA, the ``make signoff`` run at commit 5bf33aa
gives, with lane 0 alone, 44.96 dB at 1 MHz (fast) and 40.78 dB at its
lowest (slow_lowres, 200 kHz), against 45.59 dB and 41.19 dB with all eight
lanes. tau is 0.87 us at slow with either set, and settling after the 10 us
ramp takes 18.5 us at slow and 105 C with eight lanes and 18.0 us with lane
0 alone. At the crossing of slow transistors with low-resistance passives,
3.0 V and 105 C, a scratch run of the 20 uA range at codes +31 and -31
(ngspice on signoff's slow_lowres header at 105 C, both leaves extracted at
commit 5bf33aa) gives 44.5 dB at 1 MHz and 40.4 dB at the lowest point with
lane 0 alone, and 45.6 dB and 41.3 dB with all eight lanes.

CI time with lane 0 alone in the rejection bench
-------------------------------------------------

The clean-clone CI run at commit b3588c2 took 40.1 min on 8 cores with an
empty HOME. The same run at commit 569b96a, before the lane 0 alone cases and
the lane shares, took 36.1 min on the same machine that day, against the
29.3 min that the same circuit and benches took at commit 78a510d in an
earlier session, so most of the distance from the 30 minutes aimed at lies
with the machine. The bench runs
added up to 17,300 s against 15,600 s. The psrr bench runs twelve cases in
place of six (1414 s against 992 s), although each case now reads the ac
sweep's own operating point and runs its ramp at a 500 ns step, which saves
about a third of a case. The rest comes from every simulation of the whole
reference, which the shares, their switches and the longer resistor strings
make about 5% slower (ramp_fast at tt and -40 C, four runs at once: 55.7 s
against 52.8 s) and more under the load of a full run.
The model bench now takes its block runs beside the whole reference's sweeps,
in two ngspice processes, because it starts late in signoff's order of rows
and its four runs were the last to finish. The clean-clone CI run at commit
9c72343 then took 38.0 min with the same figures.
