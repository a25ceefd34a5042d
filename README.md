# Ossira

Ossira is a trimmed, temperature-compensated bias current reference for the
receive lanes of a serial-link chip on SKY130. It sources 20 uA, or 5 uA in a
low-rate mode, into each of eight lanes' diode-connected nfet mirror inputs, from a 3.0 to
3.6 V analog supply over -40 to 105 C. The current is the weighted sum of a
PTAT and a CTAT self-biased bootstrap core,

    Isum = a1 * VT ln(n) / R1 + a2 * VEB / R2

trimmed once at 27 C by a 6-bit sign-magnitude DAC in steps of 1%, and
delivered to eight receive lanes, each by its own leg of four cascoded output
units with an enable pin; RANGE switches every lane 4:1. Three leaves make
it: bias_core (the two cores and their start-up) and output_stage (the
summing mirror, the pout diode and gate line, the trim DAC and the seven
level shifters) are drawn; lane_array (the eight lane legs, each with its
enable shifter, steering and park leg) is a schematic leaf, not drawn yet.

```
          +------------------- bias_core -------------------+
  VDDA -->| ptat_core   startup (two legs)   ctat_core      |
          +--pg_p, pc_p-----------------------pg_c, pc_c----+
                 |                                 |
          +------v----------- output_stage --------v--------+
          | a1 copies + a2 copies -> nsum diode -> pout     |
          | trim_dac (+/-31 steps of 1%) joins at pout      |
          | pout diode (one lane's four units), Rf, Cf      |
          | 7 level shifters, VCCD -> VDDA                  |
          +-----^--------------^------+-----+-----+------+--+
           TRIM[5:0] (VCCD)   RANGE  gate  pout  pout_c range_hv, range_hv_n
                                      |     |     |      |
          +---------------------------v-----v-----v------v--+
          | lane_array: eight legs of four cascoded units   |---> IOUT0 (lane 0 diode)
          | leg k: EN[k] shifter, steering gates at VDDA,   |---> IOUT1
          | its share of the gate filter from pout          |
          | RANGE steers units 2 to 4 to VSSA               |     ...
          | EN[k] low: every steering gate at VDDA, off     |---> IOUT7 (lane 7 diode)
          +------------------------^------------------------+
                            EN[7:0] (VCCD logic)
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSSA | ground | 0 V | analog ground, substrate, PNP bases and collectors |
| VCCD | supply | 1.62 to 1.95 V | logic supply of the TRIM, RANGE and EN inputs |
| IOUT0 to IOUT7 | outputs | VDDA | each lane's current, sourced into its nfet diode (0.6 to 1.2 V) |
| EN[7:0] | inputs | VCCD logic | 1 enables lane k; without VCCD every lane rests disabled |
| RANGE | input | VCCD logic | 0 selects 20 uA, 1 selects 5 uA, on every lane |
| TRIM[5:0] | inputs | VCCD logic | sign-magnitude trim code: TRIM[5] = 0 raises IOUT by TRIM[4:0] steps of 1%, 1 lowers it |

The subcircuit is `ossira` in `cells/ossira.spice`, with its ports in the
order VDDA VSSA VCCD IOUT0 ... IOUT7 RANGE TRIM5 ... TRIM0 EN7 ... EN0.

## Results

Every row reads lane 0 with all eight lanes enabled and loaded, except the
supply rows, which enable lane 0 alone, the supply rejection rows, which
take the lower of lane 0 alone and all eight lanes enabled, and the settling
rows, which read the later of eight lanes and lane 0 alone. The lane and
gate line rows are the project's own. No row is open, and `signoff/pending`
lists nothing. The figures come from `make signoff` at commit 5bf33aa, run
in the working tree, which signed off all three configurations. The
clean-clone CI runs at commits b3588c2 (40.1 minutes) and 9c72343 (38.0
minutes, with the model bench's two halves side by side) gave the same
figures with an empty HOME. Both are over the 30 minutes aimed at (see
doc/failures.rst).

| Figure | Result | Limit | View | Run |
|---|---|---|---|---|
| Error after trim, 20 uA range, lane 0 | 0.6703 % (worst, fast temp=27 vdd=3.3 sample 4) | at least -1, at most 1 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Error after trim, 5 uA range, lane 0 | 0.9209 % (worst, fast temp=27 vdd=3.3 sample 4) | at least -2.5, at most 2.5 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Drift, -40 to 105 C, 20 uA range | 69.26 ppm/C (worst, slow_lowres) | at most 200 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Trimmed error at the four corners | -1.2688 % (worst, fast) | at least -3.9, at most 3.9 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Range ratio 4:1 | -0.425 % (worst, slow sample 15) | at least -2, at most 2 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Supply rejection at 1 MHz, lane 0 alone and all eight lanes | 44.955 dB (worst, fast) | at least 40 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Supply rejection, 10 kHz to 1 MHz, lane 0 alone and all eight lanes | 40.776 dB (worst, slow_lowres) | at least 40 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Noise, 10 kHz to 10 MHz | 0.17534 % of 20 uA (worst, slow_lowres) | at most 0.25 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Settling after a 10 us supply ramp, eight lanes and lane 0 alone | 18.509 us (worst, slow temp=105) | at most 20 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| VDDA current, lane 0 alone, typical | 107.17 uA (worst, tt) | at most 150 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Model against transistors | 0.0913 % (worst, fast) | at most 1 | Verilog-A model against transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Weight move, half to full current | 0.0869 % (worst, fast) | at most 0.1 | block runs, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Gate line tau, eight lanes | 0.87197 us (worst, slow) | at most 0.9 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Gate line tau, lane 0 alone | 0.87456 us (worst, slow) | at most 0.9 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Gate line slew ratio, eight lanes | 0.97015 (worst, slow) | at most 1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Gate line slew ratio, lane 0 alone | 0.23763 (worst, slow_lowres) | at most 1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane match, 20 uA range | 0.35 % (worst, fast temp=27 vdd=3.3 sample 29) | at most 0.5 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane match, 5 uA range | 0.5996 % (worst, fast temp=27 vdd=3.3 sample 28) | at most 1 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Every lane after trim on the lanes' mean, 20 uA range | 0.8298 % (worst, fast temp=27 vdd=3.3 sample 16) | at most 1 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Every lane after trim on the lanes' mean, 5 uA range | 1.0647 % (worst, slow temp=27 vdd=3.3 sample 14) | at most 2.5 | transistors, both leaves extracted, lane_array schematic, 30 mismatch samples at tt, slow, fast | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane isolation, 10 kHz to 100 MHz | 58.442 dB (worst, fast) | at least 40 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane fault, IOUT0 shorted or open | 0.00022025 % (worst, slow_lowres) | at most 0.1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane 7 switched, peak move of lane 0 | 0.3415 % (worst, fast) | at most 5 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane 7 switched, lane 0 back within 1% | 0 us (worst, tt) | at most 10 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lanes 1 to 7 switched at once, peak move of lane 0 | 2.5103 % (worst, fast) | at most 5 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lanes 1 to 7 switched at once, lane 0 back within 1% | 3.5968 us (worst, fast) | at most 30 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Lane turn-on to within 0.5% | 4.2052 us (worst, slow) | at most 15 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Disabled lane during the 10 us supply ramp | 0.023856 uA (worst, slow temp=-40) | at most 0.1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Disabled lane, 20 uA range | 0.024409 nA (worst, fast) | at most 1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Disabled lane, 5 uA range | 0.024359 nA (worst, fast) | at most 1 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Eight-lane supply less the lane currents | 77.292 uA (worst, tt) | at most 80 | transistors, both leaves extracted, lane_array schematic | `signoff run signoff/ossira.toml`, `make signoff` at commit 5bf33aa |
| Output stage rejection at 1 MHz | 45.137 dB (worst, fast) | at least 40 | transistors, output_stage extracted, bias_core schematic | `signoff run signoff/output_stage.toml`, `make signoff` at commit 5bf33aa |
| Core start-up | 13.387 us (worst, slow temp=105) | at most 20 | transistors, bias_core extracted | `signoff run signoff/bias_core.toml`, `make signoff` at commit 5bf33aa |

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating
conditions, supply order, connection, supply rejection, the lanes (the
output unit's size table, lane figures, enable transient and supply with one
and eight lanes), the trim procedure,
the trim register, the Verilog-A model, every row of the specification with
its figure and the run that made it, the trim yield, the plots and the
layout.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the user guide and the figures of the last sign-off run |
| doc/design_review.rst | the cases found in review and the bench, row or test that covers each |
| doc/failures.rst | design failures met on the way, with cause and fix |

## Set-up

You need the SKY130 PDK in `$PDK_ROOT`, ngspice 45 with its Icarus shim
(ivlng), Icarus Verilog, OpenVAF, Magic, Netgen, Python 3.11 with pytest,
numpy and matplotlib, a Python with the klayout module (given as
`PYTHON_EXE`), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD,
and `signoff`, the project's sign-off command. Two commands cover the work:

    make sim     # draws both leaves, prints the typical figures
    make test    # about 38 minutes on 8 cores: unit tests, then sign-off of all three configurations

`make sim` draws both leaves and runs the benches `whole`, `supply`, `ratio`,
`psrr`, `noise`, `loop` and `pins` at tt on their extractions. `make test`
runs the unit tests, draws both leaves (`make layout`), compiles the trim
register for co-simulation (`make cosim`), and then runs `signoff run` on
`signoff/bias_core.toml`, `signoff/output_stage.toml` and
`signoff/ossira.toml` at once, printing their logs in that order when all
three are done. `signoff` is a tool that the project needs, not part of it.
Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list, `signoff/pending`, which CI prints.

| Target | What it does |
|---|---|
| `make sim` | prints the whole reference's figures at typical |
| `make layout` | writes `build/gds/bias_core.gds` and `build/gds/output_stage.gds` (never committed) |
| `make card` | fits the model at tt and writes `model/ossira_typical.lib` |
| `make model` | compiles the Verilog-A model into `build/model/ossira.osdi` |
| `make logic` | runs the trim register's testbench and reset test in Icarus |
| `make flow` | places and routes the trim register with the stock flow |
| `make steps` | the trim bench with the step gain at codes +16 and -16, which no row reads, into `build/steps` |
| `make yield` | trim yield on the model fitted by the last `signoff run` and the step gains of `make steps` |
| `make unit` | one output unit alone on the mismatch set at tt, over its size (the datasheet's unit table) |
| `make plots` | redraws the datasheet's plots from the last `signoff run` |
| `make pictures` | redraws the layout pictures, naming the script and commit |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and ossira.spice, the top level |
| benches/ | ngspice decks and command benches |
| ossira/ | the trim procedure and the measurements it needs |
| model/ | the Verilog-A model, its fit and the yield run |
| rtl/ | the trim register |
| tb/ | the register's testbench, reset test and co-simulation wrapper |
| flow/ | the register's flow settings, constraints and checks |
| layout/ | one layout script per drawn leaf, the kit module they share, the matching rules check and the picture script |
| signoff/ | the configurations, the copied limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures and plots |
