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

At slow_lowres (ss, 3.0 V, -40 C, low R and C) the ``psrr`` bench gives
38.7 dB on the schematic and 37.9 dB with the extracted bias_core, against
40 dB. At tt the extraction costs about 1 dB (45.3 to 44.2 dB). The
extraction adds about 25 fF from each core's ``pc`` line to VSSA, which is
the path for supply ripple that the cascode bypass capacitor in each core
works against. This is open.
