# Ossira

Ossira is a trimmed, temperature-compensated bias current reference for the
receive lanes of a serial-link chip on SKY130. It sources 20 uA, or 5 uA in a
low-rate mode, into a lane's diode-connected nfet mirror input, from a 3.0 to
3.6 V analog supply over -40 to 105 C.

The current is the weighted sum of two self-biased bootstrap cores,

    Isum = a1 * VT ln(n) / R1 + a2 * VEB / R2

trimmed once at 27 C by a 6-bit sign-magnitude DAC in steps of 1%, and
switched 4:1 by its output mirror. The datasheet, `doc/datasheet.rst`, is the
user guide: pins, operating conditions, supply order, the trim procedure, the
trim register, the Verilog-A model, every row of the specification with its
figure and the run that made it, the trim yield, and the plots.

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
and `signoff`, the project's sign-off command.

    python3 -m pip install pytest numpy matplotlib
    make test

`make test` runs the unit tests, draws the bias core and the output stage
(`make layout`), compiles the trim register for co-simulation (`make cosim`),
and then runs `signoff run` on `signoff/bias_core.toml`,
`signoff/output_stage.toml` and `signoff/ossira.toml`. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that
every failing item is on the pending list, `signoff/pending`, which also names
every part not built yet.

| Target | What it does |
|---|---|
| `make sim` | prints the whole reference's figures at typical |
| `make layout` | writes `build/gds/bias_core.gds` and `build/gds/output_stage.gds` (never committed) |
| `make model` | compiles the Verilog-A model into `build/model/ossira.osdi` |
| `make logic` | runs the trim register's testbench and reset test in Icarus |
| `make flow` | places and routes the trim register with the stock flow |
| `make yield` | trim yield on the model fitted by the last `signoff run` |
| `make plots` | redraws the datasheet's plots from the last `signoff run` |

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
| layout/ | the layout scripts of bias_core and output_stage, and their picture script |
| signoff/ | the configurations, the copied limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures and plots |
