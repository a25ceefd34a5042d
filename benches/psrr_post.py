# Supply rejection figures from the psrr log

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    MeasurementError,
    lowest_rejection,
    rejection_cases,
    transient_operating_points,
)

# Each case takes three operating points: the ramp's start, op and ac
OPERATING_POINTS_PER_CASE = 3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run this script through signoff", file=sys.stderr)
        return 1
    log = pathlib.Path(folder) / "run.log"

    # Read the cases and check how their operating points were found
    try:
        text = log.read_text()
        cases = rejection_cases(text)
        seeded = transient_operating_points(text)
    except (OSError, MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    wanted = OPERATING_POINTS_PER_CASE * len(cases)
    if seeded != wanted:
        print(f"error: {seeded} operating points came from a transient, not {wanted}", file=sys.stderr)
        return 1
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
        print(
            f"error: operating point differs from the ramp transient by more than "
            f"{OP_TOLERANCE_PCT}% in {', '.join(off)}",
            file=sys.stderr,
        )
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
