Ossira bias current reference
=============================

Ossira is a trimmed, temperature-compensated current reference for the
receive lanes of a serial-link chip on SKY130. It sources 20 uA, or 5 uA in a
low-rate mode, into a lane's diode-connected nfet mirror input. It runs from
a 3.0 to 3.6 V analog supply over -40 to 105 C, and after one trim at 27 C it
holds its current within 1% in the 20 uA range.

The output is the weighted sum of two self-biased bootstrap cores::

    Isum(T) = a1 * VT ln(n) / R1(T) + a2 * VEB(T) / R2(T)

The PTAT core sets VT ln(8) across R1 with a 1:8 PNP pair, and the CTAT core
sets VEB across R2. R1 and R2 are strings of one res_high_po unit, so the
resistor's temperature coefficient enters both terms, and the weights
(a1 = 1.75, a2 = 2.00 in quarters of a core mirror device, R2/R1 = 16 units)
make the slope of the sum zero near 27 C. A 6-bit sign-magnitude DAC adds or
removes steps of 1% of the untrimmed sum, and four cascoded output units
deliver it. RANGE steers three of the four units to VSSA, which gives the
4:1 ratio, and one trim code serves both ranges.

::

  ptat_core --pg_p,pc_p--+                  +-- sum_mirror ------------------+
     ^ kick_p            +---> a1 copies -->| nsum diode -> nsum leg         |
  startup (two legs)                        |   -> pout diode -> Rf/Cf       |
     v kick_c            +---> a2 copies -->|   -> 4 output units --------------> IOUT
  ctat_core --pg_c,pc_c--+                  |   RANGE steers 3 units to VSSA |
                                            +--------------------------------+
                     nsum, nsum_c, pout  ^               ^ range_hv, _n
  TRIM[5:0] -> level_shifter x6 -> trim_dac     RANGE -> level_shifter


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
     - logic supply of the TRIM and RANGE inputs
   * - IOUT
     - output
     - VDDA
     - current sourced into the lane's nfet diode (0.6 to 1.2 V)
   * - RANGE
     - input
     - VCCD logic
     - 0 selects 20 uA, 1 selects 5 uA
   * - TRIM[5:0]
     - input
     - VCCD logic
     - sign-magnitude trim code. TRIM[5] = 0 raises IOUT by TRIM[4:0] steps
       of 1%, TRIM[5] = 1 lowers it. Code 100000 equals 000000.

The subcircuit is ``ossira`` in ``cells/ossira.spice``, with its ports in the
order VDDA VSSA VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA
     - 3.0 to 3.6 V
   * - VCCD
     - 1.62 to 1.95 V (1.8 V in every bench)
   * - Junction temperature
     - -40 to 105 C
   * - Load
     - diode-connected nfet_g5v0d10v5, W = 16 um, L = 2 um, with 0.5 pF of
       route (the bench load); IOUT between 0.6 and 1.2 V
   * - TRIM and RANGE drive
     - from VCCD logic, through 1 kOhm with 1 ns edges in the benches
   * - Trim
     - once, at 27 C and 3.3 V, in the 20 uA range with code 000000


Supply order
------------

Bring VDDA up first or together with VCCD. While VCCD is absent every level
shifter rests at its logic 0, so the reference runs at code 000000 in the
20 uA range, and when VCCD arrives the pins take over without a glitch
larger than half a trim step (rows ``vccd_late_before`` and
``vccd_late_after`` below). Both cores have their own start-up leg, which
injects until the core's current passes about a third of its running value
and then turns off. On a 10 us supply ramp the output is within 1% of its
final value 16 us after the ramp starts, at the slowest corner.

RANGE may be changed while the reference runs. IOUT is back within 1% of its
new value in well under 1 us, because only the output units' cascode gates
move.


Trim procedure
--------------

Trim each part once, in the 20 uA range:

1. Hold the part at 27 C and VDDA = 3.3 V, with code 000000 and RANGE = 0.
2. Measure IOUT into the lane load once it has settled (50 us after the
   supply ramp is ample).
3. Give the current to the trim procedure, which returns the code::

       python3 -m ossira.trim 21.3u

   It prints the unrounded step count k = 100 (20 uA / I - 1), rounded to the
   nearest step with halves away from zero, and the 6-bit code. A positive k
   gives TRIM[5] = 0. The procedure accepts amperes (``21.3e-6``) or a unit
   suffix (``21.3u``, ``'21.3 uA'``), and it rejects garbled input.
4. A part whose k lies outside -31 to +31 (15.267 to 28.986 uA) is outside
   the span. The procedure rejects it with a non-zero exit, and the part is
   not used.
5. Write the code into the trim register (below). The same code serves the
   5 uA range.

From Python, ``ossira.trim.trim_code(current)`` returns the code with its
sign, magnitude and unrounded steps, and raises ``OutOfSpanError`` outside the
span.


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
towards the pin voltage, so that a supply ramp simulates. The model carries
IOUT only. It draws no quiescent supply current and has no noise or dynamics.

Compile it with ``make model`` (OpenVAF, into ``build/model/ossira.osdi``),
load it in ngspice with ``pre_osdi build/model/ossira.osdi`` in a
``.control`` block, include ``model/ossira.spice`` (the ``ossira`` subcircuit
with the model inside) and a card named ``ossira_fitted``. The model bench
writes the card for each corner into its run folder
(``spec/model/CORNER/ossira_fitted.lib``), so take it from the sign-off run of
the release you use.

The model bench fits the card at each corner from runs of the transistors
made in the same bench: a temperature sweep of the whole reference at code
000000 in the 20 uA range, with the voltages across R1 and R2 and a replica
of the resistor unit, and single points at 27 C for the step gain (codes +16
and -16), the range ratio, the output conductance (IOUT pin raised by 0.5 V)
and the supply coefficient (VDDA moved by 0.3 V). It then sweeps the model and
the transistors from -40 to 105 C at codes 0, +31 and -31 in both ranges, and
prints the largest difference as ``model.error_pct``. The comparison codes
use DAC legs that the fit never drives alone.

MODEL_TABLE


Electrical characteristics
--------------------------

The rows of the specification are held by ``signoff run`` at four corners:
tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, high resistance and capacitance),
fast (ff, 3.6 V, 105 C, low resistance and capacitance) and slow_lowres (ss,
3.0 V, -40 C, low resistance and capacitance). Each row lists its worst
figure with the least and greatest over its corners and samples. The trim and
range-ratio rows run on signoff's 30 fixed-seed mismatch samples. bias_core
is simulated from its extracted layout in every row of the whole reference,
and signoff's status calls these rows "on the schematic" because the other
blocks are not drawn. Rows named ``stretch`` gate nothing.

.. include:: rows_ossira.rst

The drawn core alone, loaded by the real sum mirror, DAC and level shifters:

.. include:: rows_bias_core.rst

ROWS_NOTES


Trim yield
----------

YIELD_TEXT


Plots
-----

PLOTS_TEXT


Layout
------

bias_core, the two cores with their start-up, is the one drawn cell.
``layout/bias_core.py`` draws it with klayout.db, and ``make layout`` writes
``build/gds/bias_core.gds``. The PTAT PNPs form a 3 x 3 common-centroid
array with Q1 in the centre of the eight Q2 units, and Q3 sits in the centre
of a second array of eight dummies. R1 and R2 are interdigitated in one row of
36 res_high_po units (w = 1.41 um, l = 19.5 um) with a dummy at each end, and
the Sooch strings share a second row of the same unit. Each core's NMOS pair
is ABBA over BAAB, and its PMOS mirror is one row in the order DOODDOOD.

.. image:: plots/bias_core_layout.png

LAYOUT_FIGURES
