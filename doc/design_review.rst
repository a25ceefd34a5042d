Design review
=============

The architecture of Ossira was reviewed against the specification before
design (R cases). A second reading of the architecture added three cases (S1
to S3), and a review of the first cut, read as netlists, benches and logs,
added nine more (C1 to C9). A review of the complete reference, read as
netlists, layout script, benches and documents, added the D cases, and a
review of the planned repair added the A cases. A review of the quiet
reference added the E cases, and a review of the eight-lane change, by
reading and hand calculation only, added the B cases. The review of the
eight lanes at transistor level added the F cases from runs, and a reading
of its repair plan added the G cases.
The table gives each failing case, its severity, the fix, and the bench,
row or test that covers it now. Rows of the locked limits are named by their
row name, and rows of the project's own are those in ``signoff/ossira.toml``.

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
     - ``toggle`` at tt and slow, rows ``range_toggle_back`` (at most
       0.9 us, the gate filter's tau at slow) and ``range_toggle_peak`` (at
       most 2.5%). ``ratio`` on the mismatch set at every corner.
   * - R4
     - The start-up release window (20% to 60% of the core current) left
       little room for the PTAT leg, whose ratio moves as Von/T.
     - moderate
     - Threshold at 35% at typical, sense copy of one L = 8 um core unit.
     - ``release`` at slow and fast, at -40 C and 105 C, rows
       ``startup_release_ptat`` and ``startup_release_ctat`` (20% to 60%).
       ``ramp_slow`` at every corner and both temperature ends.
   * - R5
     - The span edges were misquoted, and the accuracy budget does not close
       at the top of the span.
     - moderate
     - The trim procedure rejects on the unrounded step count. The untrimmed
       typical current sits at 19.5 uA.
     - ``tests/test_trim.py`` at 15.26, 15.28, 28.98 and 29.00 uA; rows
       ``trim_span`` and ``trim_error_20u`` on the mismatch set at tt, slow
       and fast; ``make yield`` (the fitted model over 10,000 fixed-seed
       samples at each of tt, slow and fast, with the error after trim
       plotted against the untrimmed current).
   * - R6
     - With VCCD absent the level shifters had no defined state, and would
       half-enable both DAC signs and the range steering.
     - moderate
     - Each shifter is skewed to logic 0 by a weak out_n pull-up, a keeper on
       out and a small MIM cap from out_n to VDDA.
     - ``vccd_late`` at slow and fast, rows ``vccd_late_before`` and
       ``vccd_late_after`` (within 0.5%, half a trim step, so that one
       shifter resting at 1 fails). With the lane enables every lane rests
       disabled without VCCD, so the bench reads the trim shifters' state
       on the gate line before VCCD rises, and row
       ``vccd_late_lane_off`` holds lane 0 off (at most 1 nA).
   * - R7
     - ngspice replaces a failed operating point by a 10 us transient without
       saying so in the figures.
     - moderate
     - ``psrr``, ``noise`` and ``loop`` take their operating point from a
       transient (``optran`` after every ``reset``, sources held at their DC
       levels, Gear integration), print its IOUT beside a ramp transient's,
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
   * - C1
     - Rejection fell below 40 dB with slow transistors and fast passives,
       because the CTAT gate line carried 6.9% of the supply ripple and the
       gate filter's tau halves with low R and C.
     - serious
     - Each core gate line reaches its copies through 400 kOhm, with the
       copies' own gate capacitance to VDDA as the filter, and the line
       filters and Rf sit in an n-well at VDDA. Attempts are in
       ``doc/failures.rst``.
     - ``psrr`` at every corner, slow_lowres included (row ``psrr_1mhz``).
   * - C2
     - The DAC coupled supply ripple into ``pout`` at full code.
     - serious
     - The sink-leg switches are NMOS driven to VDDA, so their gate charge
       follows the supply, and the source switches are narrower.
     - ``psrr`` prints both ranges at codes 0, +31 and -31 at every corner,
       and the row takes the lowest.
   * - C3
     - The range-ratio bench could not fail: code 0, no mismatch, and
       currents kept as 6-digit strings.
     - moderate
     - ``ratio`` reads both ranges at code +16 in one session and keeps the
       currents as vectors.
     - row ``range_ratio`` on the 30-sample mismatch set at every corner. In
       a copy with one output unit at W = 19 um instead of 18 um, the
       figure at tt moved from +0.0002% to -1.36% (mismatch set -2.06% to
       -0.47%, one sample outside the row), run once outside CI.
   * - C4
     - The comments of ``psrr``, ``noise`` and ``loop`` said that the
       operating point came from the ramp transient, while the logs showed
       gmin stepping from scratch.
     - moderate
     - ``reset`` restored ngspice's default ladder. Every bench now issues
       ``optran 0 0 0`` after each reset with its sources held at their DC
       levels, and ``psrr``'s post script fails unless the log shows the
       transient operating points and no gmin or source stepping.
     - ``psrr``, ``noise`` and ``loop`` at every corner;
       ``tests/test_rejection.py``.
   * - C5
     - ``measure.settle_time`` was dead code, and the ramp settle line and
       the psrr lowest-case pick had no known-answer test.
     - moderate
     - The ramp benches and the core bench write their waveforms, and
       ``benches/settle.py`` takes every settle figure with ``settle_time``.
       ``benches/psrr_post.py`` picks the lowest case with
       ``lowest_rejection``.
     - ``tests/test_measure.py`` and ``tests/test_posts.py`` on PWL
       waveforms (``tests/cases/ramp_pwl.sp``) with rising and falling
       approaches in both orders; ``tests/test_rejection.py`` with unequal
       cases in both orders and a known attenuation.
   * - C6
     - The drift bench did not check that its sweep reached both ends.
     - moderate
     - ``drift`` fails unless the sweep starts at -40 C, ends at 105 C and
       has every 5 C step between.
     - ``tests/test_measure.py``; ``drift`` at every corner.
   * - C7
     - The ramp benches printed voltages under current names.
     - minor
     - They print ``vr1_end_v`` and ``vr2_end_v``.
     - ``ramp_fast`` and ``ramp_slow``.
   * - C8
     - A pending row said that signoff could not run the trim mismatch set
       at slow and fast.
     - minor
     - The locked trim rows carry their corners, and the pending row and
       its stand-in make target are gone.
     - rows ``trim_error_20u``, ``trim_error_5u`` and ``trim_span`` at tt,
       slow and fast.
   * - C9
     - The range toggle, the start-up release ratio at the corners and the
       late VCCD case had run once outside CI, with nothing to guard them.
     - moderate
     - Each is a short bench with rows of the project's own.
     - ``toggle``, ``release`` and ``vccd_late`` (R3, R4 and R6 above).
   * - D1
     - Supply rejection had a trough below 1 MHz, 35.1 dB at 190 to 270 kHz
       at slow_lowres (20 uA range, code +31), while the 1 MHz point sat on a
       local maximum. Ripple on pc, the cores' cascode gate node, ran through
       the Sooch resistor into each core's diode, and the loop amplified it.
     - serious
     - A larger cascode gate bypass in each core and a MIM from VDDA to the
       top of R1 or R2 that feeds the loop ripple of the opposite sign
       (see "Supply rejection dip below 1 MHz" in the design failures).
     - ``psrr`` at every corner, row ``psrr_band`` (at least 40 dB on every
       sweep point from 10 kHz to 1 MHz, both ranges, codes 0, +31 and
       -31), besides ``psrr_1mhz`` and its stretch row.
   * - D2
     - Above 1 MHz the rejection falls to a capacitive floor, about 32 dB at
       10 MHz and 19 to 20 dB at 100 MHz.
     - moderate
     - The psrr bench prints the 10 MHz and 100 MHz figures, and the
       datasheet gives them with the gate filter that a lane's local mirror
       needs.
     - ``psrr`` at every corner, figures ``rejection_10mhz_db`` and
       ``rejection_100mhz_db`` (no row), and the output stage's
       ``stage_rejection`` row on its extraction.
   * - D3
     - The level shifters' input PMOS had its body on VDDA, so VCCD before
       VDDA forward-biased seven junctions: 40 mA from VCCD at fast, and a
       floating VDDA back-powered to 1.23 V.
     - serious
     - The input PMOS sits in an n-well of its own tied to VCCD, drawn so in
       output_stage.
     - ``vccd_first`` at slow and fast, rows ``vccd_first_current``,
       ``vccd_first_float`` and ``vccd_first_steps``. The bench was run once
       on a copy with the old body connection, where it gave 40,035 uA and
       1.44 V at fast, so both rows fail there. The rows run on the
       extraction of output_stage, whose input PMOS sit in n-wells tied to
       VCCD. No planted fault covers it.
   * - D4
     - Matched rows of the drawn core ended without dummies, the first PMOS
       stack sat 1.5 um inside the n-well, and every Q2 sat on the edge of
       its PNP array. Neither well proximity nor stress is in the kit's
       models, so no run could show the error.
     - serious
     - End dummies on every matched row with every terminal on their rail,
       every diffusion at least 3 um from the n-well edge, and dummy rings
       around both PNP arrays.
     - ``layout/rules.py`` through ``tests/test_layout.py``, LVS in
       ``signoff run signoff/bias_core.toml``.
   * - D5
     - The model's agreement row compared the model with the very sweep to
       which a1 and a2 had been fitted, and every fitting run was a run of
       the whole reference.
     - moderate
     - The weights come from block runs of bias_core and output_stage with
       one core's gate pair at output_stage held at VDDA, the core terms from
       the cores' voltages and a resistor replica, the step and ratio from
       single points. The six compared sweeps are run afresh and enter no
       fit, and the bench names the runs that fed it.
     - ``model`` at tt, slow and fast, rows ``model_agreement`` and
       ``model_weight_move`` (the second is open at fast),
       ``tests/test_model.py`` (a garbled or missing block run fails the
       fit), and the planted fault ``dac_bit3_sink_units``.
   * - D6
     - Only the core was drawn, while the output stage sets the range ratio
       and the coupling onto IOUT.
     - serious
     - output_stage (sum_mirror, trim_dac and the level shifters) is the
       second drawn leaf, with its own analog configuration, and every row
       of the whole reference runs on both extractions.
     - ``signoff run signoff/output_stage.toml`` (DRC, LVS, capacitance and
       the row ``stage_rejection``), its layout fault, and every row of
       ``signoff/ossira.toml``.
   * - D7
     - The README had no block diagram or results table, and the datasheet
       lacked output compliance, output resistance, supply current at each
       corner, VCCD current, input thresholds, a power-down statement and
       the size of each drawn cell. Its opening claimed 1.3% at the corners,
       while a crossing of the supply and temperature ranges gave -1.57%.
     - moderate
     - README and datasheet rewritten, the figures taken from the ``pins``
       and ``supply`` benches of the sign-off run.
     - ``pins`` and ``supply`` at every corner, rows
       ``output_compliance_high``, ``output_compliance_low``,
       ``supply_current_corners``, ``supply_current_corners_5u`` and
       ``vccd_current``. The thresholds, output resistance and figures of
       the 5 uA range are printed with no row.
   * - D8
     - Noise was estimated at code 000000 only, and a fully-on nfet switch
       in the DAC reads negative thermal noise in the kit.
     - moderate
     - The noise bench also runs codes +31 and -31, and bounds the on
       switches by the thermal noise of their on-conductance.
     - ``noise`` at every corner, row ``noise`` on the largest of the three
       codes with the bound.
   * - A1
     - A bypass of the output gate filter released by the start-up legs lets
       go too early to meet the settling row.
     - moderate
     - No bypass is used. The fix of D1 sits inside bias_core.
     - ``ramp_fast`` at every corner and both temperature ends.
   * - A2
     - A stage row at code 000000 is blind to the DAC's wiring.
     - moderate
     - ``stage_rejection`` is the lowest of both ranges and of codes 0, +31
       and -31, with the extracted stage fed by the schematic of bias_core.
     - ``stage`` bench in ``signoff/output_stage.toml``.
   * - A3
     - The weights cannot come from a run of the sum mirror alone.
     - moderate
     - Both leaves at the top of the deck, one core's copies held off.
     - As D5.
   * - A4
     - Nets that benches read are lost inside a flat extraction.
     - moderate
     - The gate line, pout, nsum, nsum_c and the shifted code lines are
       ports of output_stage.
     - Every bench of ``signoff/ossira.toml`` on the extraction of
       output_stage.
   * - A5
     - End dummies that share diffusion with an active device, or tie a
       terminal to a signal net, are extra devices to LVS.
     - moderate
     - Every dummy has its terminals on its rail and shares no diffusion.
     - LVS of bias_core and output_stage.
   * - E1
     - CI ran 30.7 minutes on 8 cores, over the specification's 30-minute
       aim, and eight lanes add about a third more devices to every bench.
       The co-simulation bench took up to 965 s a corner, because the
       register's 10 MHz clock ran through all 80 us.
     - moderate
     - The clock runs in three bursts of five cycles around the reset
       release and the two writes, with the same edges. The lane figures
       are read inside the trim bench's transients. The step gain, which no
       row reads, and the unit sizing sweep moved to ``make steps`` and
       ``make unit``.
     - ``cosim`` at every corner; the time of the clean-clone CI run in
       the README.
   * - E2
     - A plot named a machine folder as its run.
     - minor
     - ``make signoff`` writes the commit into each run folder, and
       ``doc/plots.py`` and ``model/trim_yield.py`` name the configuration
       and that commit; ``layout/plot.py`` names the script and commit that
       drew the GDS.
     - ``tests/test_plots.py``: a run without its commit, or with a folder
       in its place, draws no figure.
   * - E3
     - Each layout script carried its own copy of the contact, via and
       well primitives, and both had outgrown a short script.
     - minor
     - ``layout/kit.py`` holds the kit's layers and the contact and via
       stacks, and both leaf scripts import it; each keeps its own
       floorplan and matching, within 500 lines.
     - DRC and LVS of bias_core and output_stage in their sign-off runs,
       ``tests/test_layout.py``.
   * - E4
     - The output stage is drawn as rows hung from one vertical bus, and
       about half of its box is empty.
     - minor
     - Not done in this change: the output units left the stage's
       schematic and drawing for lane_array, and the stage keeps its
       floorplan until its compact redraw. The datasheet gives every drawn
       leaf's width and height.
     - None yet; DRC and LVS of output_stage hold the drawing as it is.
   * - B1
     - In the 5 uA range every lane steers 15 uA to VSSA, loaded or not,
       so eight lanes break the supply rows.
     - serious
     - An enable pin a lane (EN[7:0], VCCD logic, through the same level
       shifter). A disabled lane holds every steering gate at VDDA, so its
       units carry nothing in either range. The supply bench enables lane
       0 alone in both ranges and prints the eight-lane figures beside.
     - ``supply`` at every corner (``supply_current_*``,
       ``lane_off_20u``, ``lane_off_5u``, ``eight_lane_supply``).
   * - B2
     - 32 output units load the gate line, and larger units for matching
       load it more, so the filter can slew as well as settle.
     - serious
     - The unit (W = 20 um, L = 20 um) was chosen from a mismatch run of
       one unit (``make unit``); Cf is gone and Rf is 15 kOhm, so tau is
       no larger than before and C_gate VSG stays under 3.5 Isum tau.
     - ``loop`` prints the gate line's tau, C_gate and the slew ratio at
       every corner: at slow 0.89 us, 27.4 pF and 0.84 (``signoff run
       signoff/ossira.toml``, commit 5337b15); ``ramp_fast`` at every
       corner and both temperature ends (``settle_fast_ramp``, 17.6 us at
       slow and 105 C, 13.6 and 14.1 us at fast).
   * - B3
     - 60 dB of isolation between lanes to 100 MHz needs under 1.4 fF
       between two IOUT routes.
     - moderate
     - Row ``lane_isolation`` at 40 dB (aim 60), with 1 fF between
       neighbouring IOUT routes and 30 fF of each to VSSA estimated in
       ``cells/ossira.spice``. Each IOUT on its own track with VSSA beside
       it is a rule for the drawn lane_array, which is not drawn yet.
     - ``isolation`` at every corner.
   * - B4
     - The plan allowed CI 40 minutes, against the specification's
       30-minute aim.
     - moderate
     - As E1. One eight-lane trim transient was timed (about 6 s at tt on
       the schematic) before the units were sized.
     - The clean-clone CI time in the README.
   * - B5
     - Enabling a lane kicks the shared gate line.
     - moderate
     - The steering gates' low level moves at a starved rate, a tenth of
       a unit each way, so a lane's units leave triode slowly.
     - Superseded by F1: the starved steering spread a lane's gate charge
       over a few microseconds but still took it from the gate line.
       ``lane_enable`` now runs at every corner.
   * - F1
     - A running lane moved by 26% when the other seven were switched at
       once, because each lane's four units moved about 0.86 pC of gate
       charge on the shared gate line as they entered or left triode.
     - serious
     - Each lane parks its unit gates and cascode gates on a park leg of
       its own (a 6 um PMOS diode at the units' current density, fed from
       lane_bias, and a poly string that copies pout_c) while its steering
       turns on or off. A starved delay orders the switches: on enable the
       steering turns on first and the gates move to the line about 4 us
       later, on disable the gates leave first. The charge moves on the
       park leg, never on the line.
     - ``lanes_at_once`` at every corner (``lanes_at_once_peak``,
       ``lanes_at_once_back``), ``lane_enable`` at every corner; planted
       fault ``lane_delay_short``.
   * - F2
     - Trimming on lane 0 added a second lane's spread to every other lane,
       so one lane reached 1.005% at fast.
     - moderate
     - ``ossira/trim.py`` finds one code for the mean of the lanes read, and
       the trim bench trims the mean of its eight lanes.
     - ``trim`` at tt, slow and fast (``trim_every_lane_20u``,
       ``trim_every_lane_5u``); ``tests/test_trim.py``.
   * - F3
     - The summing mirror's MIM gate filter had been dropped.
     - moderate
     - Cf, 3 pF from the gate line to VDDA, is back in sum_mirror and drawn
       in output_stage, with Rf re-chosen (w = 0.69 um, l = 26.7 um).
     - ``loop`` at every corner (``gate_tau``, ``gate_slew`` and their
       lane 0 alone twins); DRC and LVS of output_stage.
   * - F4
     - CI reached 33.2 min, a third of it in planted faults after the rows,
       mostly the DAC fault's model bench at four corners.
     - moderate
     - The VCCD-first bench drives code +24, so that a sink leg of bit 4 or
       bit 3 of the wrong size shows there, and both the DAC fault and the
       swapped sign are caught on its steps (row ``vccd_first_steps``, 23
       to 25). The lane fault is caught on the late-VCCD bench and the
       planted enable fault on the one-transient ``lanes_at_once`` bench.
       Each fault now runs a bench of about 20 to 30 s a corner, and the
       fault stage takes 108 s. The noise bench also prints the full-code
       steps from transients it already runs (row ``full_code_steps``).
     - The clean-clone CI time in the README, over the 30 minutes aimed
       at (design failures, "CI past 30 minutes with the park legs" and
       "CI time with lane 0 alone in the rejection bench").
   * - F5
     - The 5 uA range saves no current, because each enabled lane steers
       15 uA to VSSA.
     - minor
     - Not done in this change. A 5 uA range that turns units 2 to 4 off
       would move three quarters of a lane's gate charge on every range
       change, and the park legs now give a way to do that quietly.
     - None yet; ``supply`` prints both ranges' eight-lane figures.
   * - G1
     - An enable ramp slow enough for seven lanes would leave lane 0 tens of
       percent low when the late-VCCD row reads it.
     - serious
     - The park legs make the transition charge-neutral, so no slow ramp is
       needed. A lane is on park at its final current within a few
       microseconds and on the line about 4 us after its EN edge.
     - ``lane_enable`` (``lane_turn_on``, 15 us to 0.5%) at every corner;
       ``vccd_late`` at slow and fast.
   * - G2
     - Every lane powered up conducting, and the disabled ones turned off
       together after start-up, so settling with lane 0 alone took up to
       23.4 us.
     - serious
     - A disabled lane's steering gates are driven from its enable shifter
       through static CMOS, so they follow VDDA from the start of the ramp.
       Disabled lanes are parked off the gate line, which then carries only
       the enabled lanes' load.
     - ``ramp_fast`` and ``ramp_slow`` with eight lanes and with lane 0
       alone (``settle_fast_ramp``, ``settle_slow_ramp`` read the later),
       ``lane_off_power_up``, and ``loop`` in both.
   * - G3
     - Trimming on a mean would let one dead, mistyped or wrong-range lane
       through.
     - serious
     - The procedure refuses a set with any entry more than 1% from the
       median, and the test reads each pin.
     - ``tests/test_trim.py`` (outlier first and last, garbled lane, nine
       lanes, mean outside the span).
   * - G4
     - A starved ramp's kick is worst at fast, where the enable rows did not
       run.
     - moderate
     - The transition no longer depends on a ramp rate. Every enable row
       runs at every corner.
     - ``lane_enable`` and ``lanes_at_once`` at tt, slow, fast and
       slow_lowres.
   * - G5
     - A buffer on the gate line alone would need about 5 uA and break the
       eight-lane supply row.
     - moderate
     - No buffer. The park legs draw 1.5 uA a disabled lane and nothing for
       an enabled one, and lane_bias draws 1.5 uA.
     - ``supply`` (``eight_lane_supply`` at tt, ``supply_current_corners``
       with lane 0 alone at every corner).
   * - H1
     - Lane 0 alone left the gate line a quarter of its load, so rejection
       fell to 36.4 dB at 1 MHz.
     - serious
     - Each enabled lane adds its own share of the filter resistance.
     - ``psrr`` with both enable sets.

Crossing corners
----------------

Each short bench of the whole reference was run once outside CI, on the
eight-lane circuit with both leaves extracted and lane_array as its
schematic, at the crossings that the supply and temperature ranges allow:
``signoff sim`` of one bench at a time, with a scratch copy of
``signoff/ossira.toml`` whose limits add a corner ``fast_highres`` (ff with
high R and C) and with ``--at`` for the supply and temperature, at commit
5337b15. The table gives the figure of each bench nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 10 11 11 12 10 9 9

   * - Crossing
     - Settling (us)
     - Whole after trim (%)
     - Rejection at 1 MHz (dB)
     - Lowest rejection, 10 kHz to 1 MHz (dB)
     - PTAT loop peak (dB)
     - PTAT release (%)
     - Toggle peak (%)
   * - ss, 3.0 V, 105 C, high R and C
     - 17.64
     - -1.18
     - 46.9
     - 41.5
     - -4.10
     - 27.8
     - 0.50
   * - ff, 3.6 V, -40 C, low R and C
     - 13.55
     - -1.33
     - 47.8
     - 44.4
     - -4.07
     - 48.6
     - 0.49
   * - ff, 3.0 V, 105 C, low R and C
     - 15.05
     - -1.58
     - 46.7
     - 42.4
     - -3.86
     - 26.5
     - 0.44
   * - ff, 3.0 V, -40 C, high R and C
     - 16.74
     - -1.01
     - 48.8
     - 44.2
     - -4.31
     - 47.7
     - 0.58
   * - ff, 3.0 V, 105 C, high R and C
     - 17.13
     - -1.04
     - 47.1
     - 41.5
     - -4.12
     - 26.2
     - 0.53
   * - ff, 3.6 V, -40 C, high R and C
     - 15.65
     - -0.73
     - 48.6
     - 43.7
     - -4.32
     - 48.3
     - 0.57
   * - ff, 3.6 V, 105 C, high R and C
     - 16.13
     - -0.77
     - 47.3
     - 41.6
     - -4.12
     - 24.5
     - 0.52
   * - ss, 3.0 V, 105 C, low R and C
     - 15.55
     - -1.18
     - 46.7
     - 42.3
     - -3.84
     - 28.1
     - 0.41

Where a row names both temperature ends (settling and release), the runs at
the 105 C crossings that keep the corner's own temperature list (ff, 3.0 V,
low R and C; ff with high R and C at 3.0 V and at 3.6 V) also ran at -40 C,
and the table gives the worse of the two. Every figure lies inside the limit
of its row, except that the whole bench's error after trim passes the 1% of
``function_typical``, a row held at tt alone: it reaches -1.58% at ff, 3.0 V,
105 C, low R and C, inside the 3.9% of ``function_corners``. The late VCCD
bench held the trim shifters within 0.0001% of a step before and after VCCD
rose at every crossing, with every lane off below 0.09 nA before it, and the
CTAT release ratio stayed between 34.4% and 42.7%. The whole bench of each
crossing took its trim code at 27 C and 3.3 V on the crossing's process and
passives.
