# Supply rejection figures from the psrr log

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    MeasurementError,
    lowest_rejection,
    rejection_cases,
    transient_operating_points,
)

# Each case takes three operating points: the ramp's start, op and ac
OPERATING_POINTS_PER_CASE = 3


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

    # Void the run where an operating point and its ramp disagree
    off = [case.name for case in cases if case.op_differ_pct > OP_TOLERANCE_PCT]
    if off:
        raise MeasurementError(
            f"operating point differs from the ramp transient by more than "
            f"{OP_TOLERANCE_PCT}% in {', '.join(off)}"
        )


post(body)
