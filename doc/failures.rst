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
