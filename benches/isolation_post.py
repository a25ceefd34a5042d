# Lane isolation figures from the isolation log

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    MeasurementError,
    agreement_pct,
    band_minimum,
    read_waveforms,
    transient_operating_points,
)

RANGES = {0: "20u", 1: "5u"}
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6

# Each range takes three operating points: the ramp's start, op and ac
OPERATING_POINTS_PER_CASE = 3

CASE = re.compile(r"case rng=(?P<rng>\d) iout_op=(?P<iout_op>\S+) iout_tran=(?P<iout_tran>\S+)$")


def body(folder, argv):
    if argv:
        raise MeasurementError(f"unexpected arguments: {' '.join(argv)}")

    # Read the cases and check how their operating points were found
    text = (folder / "run.log").read_text()
    cases = {}
    for line in text.splitlines():
        if line.startswith("case"):
            match = CASE.match(line.strip())
            if not match:
                raise MeasurementError(f"unreadable case line: {line!r}")
            cases[int(match["rng"])] = (float(match["iout_op"]), float(match["iout_tran"]))
    if sorted(cases) != sorted(RANGES):
        raise MeasurementError(f"the log holds ranges {sorted(cases)}, not {sorted(RANGES)}")
    seeded = transient_operating_points(text)
    if seeded != OPERATING_POINTS_PER_CASE * len(RANGES):
        raise MeasurementError(f"{seeded} operating points came from a transient")
    print(f"note: all {seeded} operating points came from a 100 us transient")

    # Print each range's lowest isolation and the lowest of both
    lowest = []
    for rng, name in RANGES.items():
        differ = agreement_pct([cases[rng][0]], [cases[rng][1]])
        print(f"op_differ_{name}_pct = {differ:.5f}")
        if differ > OP_TOLERANCE_PCT:
            raise MeasurementError(f"the {name} operating point differs from its ramp by {differ:.4f}%")
        frequencies, columns = read_waveforms(folder / f"isolation_rng{rng}.txt", ["isolation", "own"],
                                              scale="frequency")
        frequency, value = band_minimum(frequencies, columns["isolation"], BAND_LOW_HZ, BAND_HIGH_HZ)
        print(f"isolation_{name}_db = {value:.3f}")
        print(f"isolation_{name}_hz = {frequency:.0f}")
        lowest.append((value, frequency))
        own = min(columns["own"])
        print(f"note: lane 0's pin ripple lies at least {own:.2f} dB below its ground ripple in the {name} range")
    value, frequency = min(lowest)
    print(f"isolation_db = {value:.3f}")
    print(f"isolation_hz = {frequency:.0f}")


post(body)
