# Trim bench: untrimmed current, code, trimmed error in both ranges

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import TARGET_20U, run, trim_part  # noqa: E402
from ossira.measure import error_pct  # noqa: E402


def lanes(currents, target, label):
    """Print every lane's current, the largest deviation from the eight-lane mean and the worst lane error."""
    mean = sum(currents) / len(currents)
    for lane, current in enumerate(currents):
        print(f"lane{lane}_{label}_ua = {current * 1e6:.4f}")
    print(f"lane_match_{label}_pct = {max(abs(100 * (current / mean - 1)) for current in currents):.4f}")
    print(f"lane_error_{label}_pct = {max(abs(error_pct(current, target)) for current in currents):.4f}")


def bench(reference, settings):
    # Find one code on the mean of the eight untrimmed lanes
    untrimmed, code = trim_part(reference, every_lane=True)

    # Check the code in both ranges, from one transient, on lane 0 and then on every lane
    trimmed, quarter = reference.settled_ranges(code=code)
    print(f"trimmed_20u_ua = {trimmed * 1e6:.4f}")
    print(f"error_20u_pct = {error_pct(trimmed, TARGET_20U):.4f}")
    lanes(reference.lanes_20u, TARGET_20U, "20u")
    print(f"trimmed_5u_ua = {quarter * 1e6:.4f}")
    print(f"error_5u_pct = {error_pct(quarter, TARGET_20U / 4):.4f}")
    lanes(reference.lanes_5u, TARGET_20U / 4, "5u")

    # The step gain, sixteen steps up and down, feeds only the trim yield
    # (make steps); no row reads it, so sign-off runs leave its two transients out
    if os.environ.get("OSSIRA_STEP_GAIN") != "1":
        return
    raised = reference.settled_current(code=16, rng=0)
    lowered = reference.settled_current(code=32 + 16, rng=0)
    step = 0.01 * untrimmed
    print(f"step_gain_up_pct = {100 * ((raised - untrimmed) / (16 * step) - 1):.3f}")
    print(f"step_gain_down_pct = {100 * ((untrimmed - lowered) / (16 * step) - 1):.3f}")


run(bench, "Trim of one sample")
