Design review
=============

The architecture of Ossira was reviewed before design by reviewers who had no
part in it, working from the specification and the architecture alone. A
second reading of the architecture against the specification added three
cases (S1 to S3). The table gives each failing case, its severity, the fix,
and the test or run that covers it now. A case marked "not covered yet"
names the work that will cover it, and stands in ``signoff/pending`` until
then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gate filter was budgeted without the Cgs of the four output units,
       and 1% of current needs 6 to 8 time constants, so the slow corner
       settled in about 27 us against 20 us.
     - serious
     - tau = Rf (Cf + Cgs + wiring) held near 0.55 us at typical, with the
       output units at their matched size.
     - ``ramp_fast`` at every corner and both temperature ends
       (``settle_fast_ramp``), then ``noise`` and ``psrr`` at every corner.
   * - R2
     - The DAC sink legs and the pref feeder had no NMOS cascode, so a step
       at the fast corner came out 2.2% large and the trimmed error reached
       -1.07%.
     - serious
     - Every DAC leg and the pref feeder are cascoded on ``nsum_c``, shared
       with the nsum diode.
     - ``trim`` at every corner on 30 samples, which prints the step gain at
       codes +16 and -16.
   * - R3
     - Switching RANGE by pulling cascode gates to VDDA dumped gate charge on
       the filtered gate line, a 10 to 30% step for several microseconds.
     - moderate
     - RANGE steers three of the four units to VSSA through a second PMOS
       cascode. No switch touches a bias line.
     - ``ratio`` at every corner. A range toggle transient of the whole
       reference, run once outside CI at tt and at slow -40 C, came back
       within 1% in 37 ns (to 5 uA) and 18 ns (to 20 uA) at tt, and 39 ns
       and 15 ns at slow. It is not a bench yet.
   * - R4
     - The start-up release window (20% to 60% of the core current) left
       little room for the PTAT leg, whose ratio moves as Von/T.
     - moderate
     - Threshold at 35% at typical, sense copy of one L = 8 um core unit.
     - Release ratios from a block sweep run outside CI (34.5% PTAT and
       36.3% CTAT at typical, 23.2% to 51.0% PTAT over the corners). ``ramp_slow`` at every
       corner and both temperature ends. A start-up bench in signoff is not
       covered yet.
   * - R5
     - The span edges were misquoted, and the accuracy budget does not close
       at the top of the span.
     - moderate
     - The trim procedure rejects on the unrounded step count. The untrimmed
       typical current sits at 19.5 uA.
     - ``tests/test_trim.py`` at 15.26, 15.28, 28.98 and 29.00 uA. The yield
       run on the model is not covered yet.
   * - R6
     - With VCCD absent the level shifters had no defined state, and would
       half-enable both DAC signs and the range steering.
     - moderate
     - Each shifter is skewed to logic 0 by a weak out_n pull-up, a keeper on
       out and a small MIM cap from out_n to VDDA.
     - Block runs of the shifter with VCCD held at 0 through both ramps, and
       a whole-reference run outside CI at slow -40 C and fast 105 C with
       VCCD held at 0 for 50 us after VDDA: IOUT matched its code-0 value in
       the 20 uA range within 0.0002%. It is not a bench yet.
   * - R7
     - ngspice replaces a failed operating point by a 10 us transient without
       saying so in the figures.
     - moderate
     - ``psrr``, ``noise`` and ``loop`` seed their operating point from a
       ramp transient (``optran``), print its IOUT beside a ramp transient's,
       and void the run beyond 0.1%.
     - ``psrr``, ``noise`` and ``loop`` at every corner.
   * - R8
     - The PTAT share was written as 54%, which leaves a box of 113 to
       135 ppm/C.
     - moderate
     - a1 = 1.75 and a2 = 2.00 from the simulated slopes of both cores at
       27 C (+2912 and -3071 ppm/K), R2/R1 = 16 units.
     - ``drift`` at every corner.
   * - R9
     - The DAC mismatch term was about three times too small.
     - moderate
     - pref at Isum/2, long unit devices (PMOS W = 1 um, L = 20 um; NMOS
       W = 1 um, L = 16 um), DAC budgeted at 0.30%.
     - ``trim`` at every corner on 30 samples, printing each code and error.
   * - S1
     - Rejection was judged only in the 20 uA range, and the 5 uA range sees
       a larger load resistance.
     - moderate
     - ``psrr`` measures both ranges and reports the lower figure as
       ``rejection_1mhz_db``. The 5 uA range measured higher here, because
       the output units then carry a quarter of the ripple current.
     - ``psrr`` at every corner.
   * - S2
     - The ramp rows compare the output with its own final value, so a core
       that fails to start on a ramp still passes.
     - moderate
     - Both ramp benches hold the final IOUT and both core currents to a
       temperature sweep started from an operating point, within 1%, and
       void the run otherwise.
     - ``ramp_fast`` and ``ramp_slow`` at every corner and both temperature
       ends.
   * - S3
     - No run judges drift and rejection with the extracted core, which the
       specification requires.
     - moderate
     - Run ``drift`` and ``psrr`` on the whole reference with the extracted
       bias_core in place of its three cells.
     - ``drift`` and ``psrr`` at every corner, with bias_core extracted
       through its layout key in ``signoff/ossira.toml``.
