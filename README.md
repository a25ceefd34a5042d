# Ossira

Ossira is a trimmed, temperature-compensated bias current reference for the
receive lanes of a serial-link chip on SKY130. It sources 20 uA, or 5 uA in a
low-rate mode, into a lane's diode-connected nfet mirror input, from a 3.0 to
3.6 V analog supply over -40 to 105 C.

The current is the weighted sum of two self-biased bootstrap cores:

    Isum = a1 * VT ln(n) / R1 + a2 * VEB / R2

The PTAT core sets VT ln(8) across R1 with a 1:8 PNP pair, and the CTAT core
sets VEB across R2. Both resistors are strings of one res_high_po unit, so
their +514 ppm/K coefficient enters both terms. The weights a1 = 1.75 and
a2 = 2.00 come in quarter steps of the cores' PMOS mirror devices, and the
fine weight is R2/R1 = 16 units, chosen from the simulated slopes of both
cores at 27 C (+2912 and -3071 ppm/K). The sum is trimmed by a 6-bit
sign-magnitude DAC in steps of 1% of the untrimmed current, and four cascoded
output units behind an RC gate filter deliver it. RANGE steers three of the
four units to VSSA, which gives the 4:1 ratio. Each core gate line reaches its
copies in the sum mirror through 400 kOhm, so that the copies' gates follow
VDDA at 1 MHz.

```
  ptat_core --pg_p,pc_p--+                  +-- sum_mirror ------------------+
     ^ kick_p            +---> a1 copies -->| nsum diode -> nsum leg         |
  startup (two legs)                        |   -> pout diode -> Rf/Cf       |
     v kick_c            +---> a2 copies -->|   -> 4 output units --------------> IOUT
  ctat_core --pg_c,pc_c--+                  |   RANGE steers 3 units to VSSA |
                                            +--------------------------------+
                     nsum, nsum_c, pout  ^               ^ range_hv, _n
  TRIM[5:0] -> level_shifter x6 -> trim_dac     RANGE -> level_shifter
```

## Results

Every figure below comes from one `signoff run signoff/ossira.toml` (last
line `SIGNOFF OPEN`, 23 of 29 rows met, the other six on the pending list)
and one `signoff run signoff/bias_core.toml` (`SIGNOFF PASS`), made on the
same commit. The view is the whole reference on transistors, with bias_core
extracted from its layout and the other blocks as schematics. signoff's own
table calls these rows "on the schematic" because the other blocks are not
drawn. The trim and range-ratio rows run on signoff's 30 fixed-seed mismatch
samples and give the least and greatest sample.

Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, res and cap high),
fast (ff, 3.6 V, 105 C, res and cap low) and slow_lowres (ss, 3.0 V, -40 C,
res and cap low).

| Figure | Limit | tt | slow | fast | slow_lowres | Bench |
|---|---|---|---|---|---|---|
| Error after trim, 20 uA range (%) | within 1.0 | -0.45 to 0.45 | -0.53 to 0.49 | -0.62 to 0.41 | | `trim`, 30 samples |
| Error after trim, 5 uA range (%) | within 2.5 | -0.92 to 1.28 | -0.85 to 1.09 | -1.15 to 1.22 | | `trim`, 30 samples |
| Untrimmed steps needed | within 31 | 0.6 to 6.6 | 13.5 to 20.5 | -13.4 to -8.4 | | `trim`, 30 samples |
| Box drift, 20 uA and 5 uA ranges (ppm/C) | 200 | 67.0 | 68.2 | 68.9 | 69.9 | `drift` |
| Range ratio, 4 I(5 uA) / I(20 uA) - 1 at code +16 (%) | within 2.0 | -0.63 to 1.13 | -0.76 to 1.37 | -0.52 to 0.94 | -0.66 to 1.18 | `ratio`, 30 samples |
| Rejection at 1 MHz, lowest case (dB) | 40 | 49.9 | 53.5 | 48.7 | 49.5 | `psrr` |
| Noise, 10 kHz to 10 MHz (% of 20 uA) | 0.25 | 0.031 | 0.027 | 0.035 | 0.033 | `noise`, estimated from .noise |
| Settling, 10 us ramp, worse of -40 and 105 C (us) | 20 | 13.4 | 15.7 | 11.1 | 13.1 | `ramp_fast` |
| PTAT / CTAT start-up, worse end (us) | 20 | 10.9 / 8.2 | 11.8 / 9.3 | 10.6 / 7.4 | 11.3 / 10.0 | `ramp_fast` |
| Settling after a 1 ms ramp (us) | 20 | 0 | 0 | 0 | 0 | `ramp_slow` |
| PTAT / CTAT loop gain peak (dB) | -2 | -4.1 / -19.2 | -4.3 / -22.2 | -3.9 / -15.9 | -4.1 / -21.6 | `loop` |
| Supply current (uA) | 150 | 95.3 | | | | `supply` |
| Whole reference after trim (%) | 1.0 at tt, 3.9 | 0.22 | -1.15 | -1.26 | -1.22 | `whole` |
| Core start-up, bias_core alone (us) | 20 | 10.9 | 11.8 | 10.6 | | `core` in `signoff/bias_core.toml` |

The rejection row is the lowest of six cases, both ranges at codes 0, +31
and -31. The lowest case is the 20 uA range at code -31 at every corner.
The stretch rows give 67.0 ppm/C of drift at tt (80 ppm/C, met) and a lowest
rejection of 48.7 dB at fast (50 dB, missed).

The project's own rows, from the cases of the design review, run in the
same `signoff run`:

| Figure | Limit | Corners | Result |
|---|---|---|---|
| Time back within 1% after RANGE toggles (us) | 0.9 | tt, slow | 0.034, 0.032 |
| Peak excursion after RANGE toggles (%) | 2.5 | tt, slow | 0.64, 0.72 |
| PTAT start-up release, -40 and 105 C (% of core current) | 20 to 60 | slow, fast | 27.8 to 52.3, 24.5 to 48.6 |
| CTAT start-up release, -40 and 105 C (% of core current) | 20 to 60 | slow, fast | 37.3 to 42.5, 34.8 to 40.4 |
| IOUT with VCCD late, before and after VCCD rises (%) | within 0.5 | slow, fast | 0 at both |

The release bench sweeps a start-up schematic beside the running extracted
core, because the extracted bias_core has no start-up subcircuit of its own.
The Verilog-A model and the planted model fault are not built yet.
`signoff/pending` lists them. The trim register's figures are given under
Trim register below.

The cosim bench runs the whole reference with the trim register in the loop.
ngspice's d_cosim runs rtl/trim_reg.sv in Icarus, and dac bridges drive its
outputs at VCCD levels through 1 kOhm into TRIM[5:0] and RANGE. The deck
raises VDDA and VCCD over 10 us with reset held, releases reset, and then
writes code +16 in the 20 uA range and code -16 in the 5 uA range over the
register's bus, one write strobe each on a 10 MHz clock. IOUT is averaged
from 15 to 20 us after each write, and from 35 to 40 us for the reading after
reset.

| Figure | Limit | tt | slow | fast | slow_lowres |
|---|---|---|---|---|---|
| IOUT after reset (uA) | | 19.461 | 17.044 | 22.445 | 22.705 |
| Rise after writing +16, in 1% steps of the reset current | 15 to 17 | 16.005 | 15.989 | 16.014 | 15.987 |
| 4 IOUT(-16, 5 uA) / (0.84 IOUT(reset)) - 1 (%) | within 3.2 | 0.0004 | 0.017 | -0.020 | 0.018 |

These figures come from `signoff sim` of the cosim bench alone at each
corner, on the same view of the reference (about a minute a corner), and not
from the full sign-off run above.

## Layout

bias_core, the two cores with their start-up, is the one drawn cell.
`layout/bias_core.py` draws it with klayout.db, and `make layout` writes
`build/gds/bias_core.gds`, which is never committed. The PTAT PNPs form a
3 x 3 common-centroid array with Q1 in the centre of the eight Q2 units, and
Q3 sits in the centre of a second array of eight dummies whose emitters are
tied to VSSA. R1 and R2 are interdigitated in one row of 36 res_high_po units
(w = 1.41 um, l = 19.5 um) with a dummy at each end, and the Sooch strings Rb
share a second row of the same unit. Each core's NMOS pair is two rows of
four W = 25 um fingers, ABBA over BAAB, and its PMOS mirror is one row of
main and cascode stacks, diode and output side as DOODDOOD. Devices are
wired by met1 stubs to met2 tracks in channels between the rows, and met3
lines join the channels.

![bias_core layout](doc/plots/bias_core_layout.png)

`layout/plot.py` draws the picture. `signoff run signoff/bias_core.toml`
finds no DRC error in the kit's KLayout deck or Magic's full rules, matches
197 devices and the 6 ports in LVS, and extracts 1538 fF of wiring on
36,677 um2. The ends of R1 and the top of R2 are ports of the two core
subcircuits, so that benches reach them by one name on the schematic and on
the extraction.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply, PMOS n-wells |
| VSSA | ground | 0 V | analog ground, substrate, PNP bases and collectors |
| VCCD | supply | 1.62 to 1.95 V | logic supply of the TRIM and RANGE inputs |
| IOUT | output | VDDA | current into the lane's nfet diode (0.6 to 1.2 V) |
| RANGE | input | VCCD logic | 0 selects 20 uA, 1 selects 5 uA |
| TRIM[5:0] | input | VCCD logic | sign-magnitude code; TRIM[5] = 1 lowers IOUT by TRIM[4:0] %, 0 raises it |

With VCCD absent every input rests at logic 0, which gives code 000000 and
the 20 uA range. Bring VDDA up first or together with VCCD.

## Trim

Measure the untrimmed 20 uA current at 27 C and 3.3 V with code 000000, then
ask the trim procedure for the code, which serves both ranges:

    python3 -m ossira.trim 21.3u

It prints the unrounded steps, k = 100 (20 uA / I - 1), and the code, and it
rejects a part outside -31 to +31 steps (15.27 to 28.98 uA).

## Trim register

The chip loads the trim code and range from its fuses or control bus into
`rtl/trim_reg.sv`, whose outputs drive the TRIM and RANGE pins. A high `write`
loads `code` and `range_in` at the rising edge of `clk`. The reset is
asynchronous, so the pins hold code 000000 in the 20 uA range from power-up,
before the first clock edge.

| Port | Direction | Function |
|---|---|---|
| clk | input | register clock, 50 MHz in the flow's constraints |
| rst_n | input | asynchronous reset, active low |
| write | input | write strobe, loads at the next rising edge while high |
| code[5:0] | input | trim code to load |
| range_in | input | range to load, 0 for 20 uA |
| trim[5:0] | output | registered code, to TRIM[5:0] |
| range_out | output | registered range, to RANGE |

`make logic` runs the `logic` bench, two Icarus simulations. The testbench
drives 5000 operations from a fixed seed: writes, cycles with the strobe low
and the data changing, idle cycles, and resets asserted and released between
clock edges. A reference model in the bench is compared with both outputs
after every clock edge and 0.5 ns after each reset is asserted. The reset test
starts three copies of the register, one with every input at X, one with
random levels and one with a running clock and unknown data, and counts the
output bits that are X or Z as reset is asserted, while it is held, and after
it is released with no write.

`make flow` runs the `flow` bench. It places and routes the register with the
stock OpenROAD-flow-scripts on sky130hd in `build/flow`, repairing timing at
two corners, the ss 100 C 1.60 V and the ff -40 C 1.95 V libraries. On the
final layout it counts the router's DRC markers, the antenna violations and
any unrouted net, and it times each corner alone with a 5% derate on the
flow's one extraction. The flow takes about 70 s on two cores.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Testbench mismatches | 0 | 0 | `logic` |
| Unknown output bits after reset | 0 | 0 | `logic` |
| Routing and antenna violations | 0 | 0 | `flow` |
| Worst slack at slow (ns) | at least 0 | 1.738 (hold), setup 13.947 | `flow` |
| Worst slack at fast (ns) | at least 0 | 0.413 (hold), setup 15.139 | `flow` |

These figures come from `signoff sim` of each bench, not from a whole
`signoff run`. The planted fault `tests/faults/trim5_reset.patch` resets
TRIM[5] to 1. On a patched copy the `logic` bench gave 1198 mismatches. That
copy was run through `signoff sim`, and signoff's own faults check has not
been run on it.

## Set-up

You need the SKY130 PDK in `$PDK_ROOT`, ngspice with its Icarus shim
(ivlng), Icarus Verilog built with libvvp, OpenVAF, Python 3.11 with numpy,
and `signoff`, the project's sign-off command. The trim register's flow needs
OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys, OpenROAD and KLayout. Only a
last line of `SIGNOFF PASS` from
`signoff` means signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    python3 -m pip install pytest numpy matplotlib
    make test

`make test` runs the unit tests, `make layout`, `make cosim` (the trim
register compiled for the cosim bench into build/cosim), and then
`signoff run` on `signoff/bias_core.toml` and `signoff/ossira.toml`. The
layout script needs a Python with the klayout module, given as `PYTHON_EXE`.
`make sim` prints the whole reference's figures at typical.
`make test` runs the unit tests, `make layout`, and then `signoff run` on
`signoff/bias_core.toml` and `signoff/ossira.toml`. The layout script needs a
Python with the klayout module, given as `PYTHON_EXE`.
`make sim` prints the whole reference's figures at typical. After a full
`signoff run signoff/ossira.toml`, `make plots` draws the datasheet figures
into doc/plots/ from build/signoff/ossira: IOUT over temperature, error after
trim, supply rejection over frequency and the start-up on the 10 us ramp.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and ossira.spice, the top level |
| layout/ | the bias_core layout script and its picture script |
| benches/ | ngspice decks and command benches |
| rtl/ | the trim register |
| tb/ | the register's wrapper for co-simulation in ngspice |
| ossira/ | the trim procedure and the measurements it needs |
| rtl/ | the trim register |
| tb/ | the trim register's testbench, reset test and their runner |
| flow/ | the trim register's flow settings, constraints and checks |
| signoff/ | ossira.toml, the copied limits and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review, design failures and plots |
