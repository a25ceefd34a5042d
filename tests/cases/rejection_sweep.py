# Known rejection sweep for the band tests

import math
import pathlib

# Dips as (grid index, depth below 55 dB): 141 kHz and 316 kHz inside the
# band, 2.0 kHz and 1.26 MHz outside it
DIPS = [(86, 17.5), (100, 16.0), (12, 22.0), (124, 25.0)]
POINTS_PER_DECADE = 40

lines = ["frequency rejection"]
for index in range(201):
    frequency = 1e3 * 10 ** (index / POINTS_PER_DECADE)
    value = 55.0
    for centre, depth in DIPS:
        value -= depth * math.exp(-(((index - centre) / 1.5) ** 2))

    # Fall 30 dB from 1 MHz to 100 MHz
    if index > 120:
        value -= 30.0 * (index - 120) / 80
    lines.append(f"{frequency:.10e} {value:.10e}")

path = pathlib.Path(__file__).with_name("rejection_sweep.txt")
path.write_text("\n".join(lines) + "\n")
print(f"wrote {path}")
