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
what the slow corner needs. The sink-leg switches now sit in n-wells tied to
``pout``.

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
