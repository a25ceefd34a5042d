# Supply rejection figures from the psrr log

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    REJECTION_CODES,
    REJECTION_RANGES,
    MeasurementError,
    band_minimum,
    lowest_rejection,
    read_rejection_sweep,
    rejection_at,
    rejection_cases,
    rejection_sweep_file,
    transient_operating_points,
)

# Each case takes three operating points: the ramp's start, op and ac
OPERATING_POINTS_PER_CASE = 3

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 1e6
HIGH_FREQUENCIES = {"10mhz": 10e6, "100mhz": 100e6}

# The case line and its sweep's 1 MHz point must be the same number
CASE_AGREEMENT_DB = 1e-3


def sweep_figures(folder, cases):
    """Band minimum and high-frequency rejection of every case's sweep."""
    by_name = {case.name: case for case in cases}
    figures = {}
    for rng, range_name in REJECTION_RANGES.items():
        for code, code_name in REJECTION_CODES.items():
            name = f"{range_name}_{code_name}"
            frequencies, rejection = read_rejection_sweep(folder / rejection_sweep_file(rng, code))

            # Check that the sweep belongs to its case line
            at_case = rejection_at(frequencies, rejection, 1e6)
            if abs(at_case - by_name[name].rejection_db) > CASE_AGREEMENT_DB:
                raise MeasurementError(
                    f"the sweep of case {name} gives {at_case:.4f} dB at 1 MHz, "
                    f"its case line {by_name[name].rejection_db:.4f} dB"
                )

            band = band_minimum(frequencies, rejection, BAND_LOW_HZ, BAND_HIGH_HZ)
            high = {key: rejection_at(frequencies, rejection, frequency) for key, frequency in HIGH_FREQUENCIES.items()}
            figures[name] = (band, high)
    return figures


def body(folder, argv):
    # Read the cases and check how their operating points were found
    text = (folder / "run.log").read_text()
    cases = rejection_cases(text)
    seeded = transient_operating_points(text)
    wanted = OPERATING_POINTS_PER_CASE * len(cases)
    if seeded != wanted:
        raise MeasurementError(f"{seeded} operating points came from a transient, not {wanted}")
    print(f"note: all {seeded} operating points came from a 100 us transient")

    # Print each case, then the lowest
    for case in cases:
        print(f"rejection_{case.name}_db = {case.rejection_db:.3f}")
        print(f"op_differ_{case.name}_pct = {case.op_differ_pct:.5f}")
    lowest = lowest_rejection(cases)
    print(f"note: lowest rejection in case {lowest.name}")
    print(f"rejection_1mhz_db = {lowest.rejection_db:.3f}")

    # Print each sweep's band minimum, then the lowest of all
    figures = sweep_figures(folder, cases)
    for name, ((frequency, value), _) in figures.items():
        print(f"band_min_{name}_db = {value:.3f}")
        print(f"band_min_{name}_hz = {frequency:.0f}")
    name, ((frequency, value), _) = min(figures.items(), key=lambda item: item[1][0][1])
    print(f"note: lowest rejection from 10 kHz to 1 MHz in case {name}")
    print(f"band_min_db = {value:.3f}")
    print(f"band_min_hz = {frequency:.0f}")

    # Print the lowest rejection at 10 MHz and 100 MHz
    for key in HIGH_FREQUENCIES:
        name, (_, high) = min(figures.items(), key=lambda item: item[1][1][key])
        print(f"note: lowest rejection at {key.replace('mhz', ' MHz')} in case {name}")
        print(f"rejection_{key}_db = {high[key]:.3f}")

    # Void the run where an operating point and its ramp disagree
    off = [case.name for case in cases if case.op_differ_pct > OP_TOLERANCE_PCT]
    if off:
        raise MeasurementError(
            f"operating point differs from the ramp transient by more than "
            f"{OP_TOLERANCE_PCT}% in {', '.join(off)}"
        )


post(body)
