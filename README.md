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
four units to VSSA, which gives the 4:1 ratio.

```
  ptat_core --pg_p,pc_p--+                  +-- sum_mirror ------------------+
     ^ kick_p            +---> a1 copies -->| nsum diode -> nsum leg         |
  startup (two legs)                        |   -> pout diode -> Rf/Cf       |
     v kick_c            +---> a2 copies -->|   -> 4 output units --------------> IOUT
  ctat_core --pg_c,pc_c--+                  |   RANGE steers 3 units to VSSA |
                                            +--------------------------------+
                     nsum, nsum_c, pout  ^               ^ range, range_n
  TRIM[5:0] -> level_shifter x6 -> trim_dac     RANGE -> level_shifter
```

## Results

Every figure below is from transistors on the schematic, from runs made
before bias_core was drawn. They come from one `signoff run signoff/ossira.toml`, whose trim
rows use signoff's 30 mismatch samples at tt, and from `make trim-corners` for
the trim rows at slow and fast.
Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, res and cap high) and
fast (ff, 3.6 V, 105 C, res and cap low).

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Error after trim, 20 uA range (%) | within 1.0 | -0.43 to 0.52 | -0.47 to 0.47 | -0.43 to 0.57 | `trim`, 30 samples |
| Error after trim, 5 uA range (%) | within 2.5 | -1.12 to 1.01 | -1.15 to 1.26 | -0.98 to 1.26 | `trim`, 30 samples |
| Untrimmed steps needed | within 31 | 0.3 to 5.6 | 13.0 to 19.3 | -13.6 to -9.3 | `trim`, 30 samples |
| Untrimmed current (uA) | | 19.46 | 17.24 | 22.62 | `drift` |
| Box drift, 20 uA range (ppm/C) | 200 | 67.3 | 68.3 | 68.9 | `drift` |
| Box drift, 5 uA range (ppm/C) | 200 | 67.3 | 68.3 | 68.9 | `drift` |
| Rejection at 1 MHz, 20 uA / 5 uA (dB) | 40 | 44.6 / 49.2 | 44.2 / 49.0 | 43.3 / 48.0 | `psrr` |
| Noise, 10 kHz to 10 MHz (% of 20 uA) | 0.25 | 0.025 | 0.022 | 0.030 | `noise`, estimated from .noise |
| Settling, 10 us ramp, -40 / 105 C (us) | 20 | 12.9 / 12.8 | 15.0 / 15.0 | 10.6 / 10.5 | `ramp_fast` |
| PTAT / CTAT start-up, -40 C (us) | 20 | 10.8 / 8.9 | 11.6 / 9.9 | 10.4 / 8.2 | `ramp_fast` |
| Settling after a 1 ms ramp (us) | 20 | 0 | 0 | 0 | `ramp_slow`, -40 and 105 C |
| PTAT / CTAT loop gain peak (dB) | -2 | -4.1 / -19.1 | -4.3 / -22.1 | -3.9 / -15.8 | `loop` |
| Supply current (uA) | 150 | 95.3 | | | `supply` |
| Whole reference after trim (%) | 1.0 at tt, 3.9 | 0.22 | -1.15 | -1.27 | `whole` |

The rejection row takes the lower of the two ranges. The ratio of the ranges
holds within 0.0002% at every corner without mismatch (`ratio`), which is not
yet a test of the unit matching.
The Verilog-A model, the trim register with its flow and the planted circuit
and logic faults are not built yet. `signoff/pending` lists them.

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
197 devices and the 6 ports in LVS, and extracts 1538 fF of wiring.
`signoff/ossira.toml` carries bias_core's layout key, so every bench of the
whole reference simulates the extracted core with the other blocks as
schematics. The start-up row of bias_core (10 us ramp, later of the two core
currents within 1%) gives, on the extraction:

| Corner | -40 C (us) | 105 C (us) | Limit (us) |
|---|---|---|---|
| tt | 11.02 | 10.46 | 20 |
| slow | 11.94 | 10.61 | 20 |
| fast | 10.62 | 10.39 | 20 |

At tt the whole reference gives these figures on the schematic and with the
extracted core (`signoff sim signoff/ossira.toml BENCH --corner tt`, with and
without `--schematic`):

| Figure | Schematic | Extracted core | Bench |
|---|---|---|---|
| Supply current (uA) | 95.27 | 95.27 | `supply` |
| Settling, 10 us ramp, -40 / 105 C (us) | 12.85 / 12.78 | 12.89 / 12.83 | `ramp_fast` |
| PTAT start-up, -40 / 105 C (us) | 10.71 / 8.95 | 11.02 / 10.46 | `ramp_fast` |
| CTAT start-up, -40 / 105 C (us) | 8.95 / 7.99 | 8.90 / 8.49 | `ramp_fast` |
| PTAT / CTAT loop gain peak (dB) | -4.09 / -19.14 | -4.09 / -19.13 | `loop` |
| Rejection at 1 MHz (dB) | 45.30 | 44.24 | `psrr` |
| Box drift, 20 uA range (ppm/C) | 67.28 | 67.27 | `drift` |

A whole `signoff run signoff/ossira.toml` with the extracted core met every
row that has a bench except rejection at 1 MHz, which gives 44.24 dB at tt,
43.93 dB at slow, 42.79 dB at fast and 37.89 dB at slow_lowres against 40 dB.
At fast and slow_lowres the schematic gives 44.06 dB and 38.71 dB, so
slow_lowres misses on the schematic too.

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

## Set-up

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, Python 3.11, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff` means signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

    python3 -m pip install pytest
    make test

`make test` runs the unit tests, `make layout`, and then `signoff run` on
`signoff/bias_core.toml` and `signoff/ossira.toml`. The layout script needs a
Python with the klayout module, given as `PYTHON_EXE`.
`make sim` prints the whole reference's figures at typical, and
`make trim-corners` runs the trim bench on 30 mismatch samples at slow and
fast.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and ossira.spice, the top level |
| layout/ | the bias_core layout script and its picture script |
| benches/ | ngspice decks and command benches |
| ossira/ | the trim procedure and the measurements it needs |
| signoff/ | ossira.toml, the copied limits and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design failures |
