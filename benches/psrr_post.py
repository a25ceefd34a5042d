# Supply rejection figures from the psrr log

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    REJECTION_LANE_SETS,
    MeasurementError,
    band_minimum,
    lowest_rejection,
    read_rejection_sweep,
    rejection_at,
    rejection_cases,
    rejection_sweep_file,
    transient_operating_points,
)

# Each case takes two operating points: the ramp's start and the sweep's
OPERATING_POINTS_PER_CASE = 2

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 1e6
HIGH_FREQUENCIES = {"10mhz": 10e6, "100mhz": 100e6}

# The case line and its sweep's 1 MHz point must be the same number
CASE_AGREEMENT_DB = 1e-3

SET_WORDS = {"alone": "lane 0 alone enabled", "eight": "all eight lanes enabled"}


def sweep_figures(folder, cases):
    """Band minimum and high-frequency rejection of every case's sweep, by case name."""
    figures = {}
    for case in cases:
        frequencies, rejection = read_rejection_sweep(folder / rejection_sweep_file(case.lanes, case.rng, case.code))

        # Check that the sweep belongs to its case line
        at_case = rejection_at(frequencies, rejection, 1e6)
        if abs(at_case - case.rejection_db) > CASE_AGREEMENT_DB:
            raise MeasurementError(
                f"the sweep of case {case.name} gives {at_case:.4f} dB at 1 MHz, "
                f"its case line {case.rejection_db:.4f} dB"
            )

        band = band_minimum(frequencies, rejection, BAND_LOW_HZ, BAND_HIGH_HZ)
        high = {key: rejection_at(frequencies, rejection, frequency) for key, frequency in HIGH_FREQUENCIES.items()}
        figures[case.name] = (band, high)
    return figures


def print_lowest(cases, figures, suffix, words):
    """Print the lowest 1 MHz figure and band minimum of some cases."""
    lowest = lowest_rejection(cases)
    print(f"note: lowest rejection at 1 MHz{words} in case {lowest.name}")
    print(f"rejection_1mhz{suffix}_db = {lowest.rejection_db:.3f}")

    name = min((case.name for case in cases), key=lambda name: figures[name][0][1])
    frequency, value = figures[name][0]
    print(f"note: lowest rejection from 10 kHz to 1 MHz{words} in case {name}")
    print(f"band_min{suffix}_db = {value:.3f}")
    print(f"band_min{suffix}_hz = {frequency:.0f}")


def body(folder, argv):
    parser = argparse.ArgumentParser(description="Supply rejection figures from the log and sweeps of a rejection deck")
    parser.add_argument(
        "--enable-sets",
        nargs="+",
        required=True,
        choices=list(REJECTION_LANE_SETS.values()),
        help="enable sets that the deck runs, in the order of its enabled_lanes",
    )
    options = parser.parse_args(argv)

    # Read the cases and check how their operating points were found
    text = (folder / "run.log").read_text()
    cases = rejection_cases(text, options.enable_sets)
    seeded = transient_operating_points(text)
    wanted = OPERATING_POINTS_PER_CASE * len(cases)
    if seeded != wanted:
        raise MeasurementError(f"{seeded} operating points came from a transient, not {wanted}")
    print(f"note: all {seeded} operating points of {len(cases)} cases came from a 100 us transient")

    # Print each case
    figures = sweep_figures(folder, cases)
    for case in cases:
        (frequency, value), _ = figures[case.name]
        print(f"rejection_{case.name}_db = {case.rejection_db:.3f}")
        print(f"op_differ_{case.name}_pct = {case.op_differ_pct:.5f}")
        print(f"band_min_{case.name}_db = {value:.3f}")
        print(f"band_min_{case.name}_hz = {frequency:.0f}")

    # Print the lowest of each enable set, then of all cases
    for lane_set in options.enable_sets:
        chosen = [case for case in cases if case.lane_set == lane_set]
        print_lowest(chosen, figures, f"_{lane_set}", f" with {SET_WORDS[lane_set]}")
    print_lowest(cases, figures, "", "")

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
