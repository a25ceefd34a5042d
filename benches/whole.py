# Whole reference at the corner, trimmed at 27 C and 3.3 V

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import TARGET_20U, run, trim_part  # noqa: E402
from ossira.measure import error_pct  # noqa: E402


def bench(reference, settings):
    untrimmed, code = trim_part(reference)

    # Run the trimmed part at the corner
    current = reference.settled_current(
        code=code, rng=0, temp=settings["temp"], vdd=settings["vdd"]
    )
    print(f"iout_ua = {current * 1e6:.4f}")
    print(f"error_pct = {error_pct(current, TARGET_20U):.4f}")


run(bench, "Whole reference after trim")
