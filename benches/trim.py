# Trim bench: untrimmed current, code, trimmed error in both ranges

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import TARGET_20U, run, trim_part  # noqa: E402
from ossira.measure import error_pct  # noqa: E402


def bench(reference, settings):
    untrimmed, code = trim_part(reference)

    # Check the code in both ranges
    trimmed = reference.settled_current(code=code, rng=0)
    print(f"trimmed_20u_ua = {trimmed * 1e6:.4f}")
    print(f"error_20u_pct = {error_pct(trimmed, TARGET_20U):.4f}")
    quarter = reference.settled_current(code=code, rng=1)
    print(f"trimmed_5u_ua = {quarter * 1e6:.4f}")
    print(f"error_5u_pct = {error_pct(quarter, TARGET_20U / 4):.4f}")

    # Measure the step gain sixteen steps up and down
    raised = reference.settled_current(code=16, rng=0)
    lowered = reference.settled_current(code=32 + 16, rng=0)
    step = 0.01 * untrimmed
    print(f"step_gain_up_pct = {100 * ((raised - untrimmed) / (16 * step) - 1):.3f}")
    print(f"step_gain_down_pct = {100 * ((untrimmed - lowered) / (16 * step) - 1):.3f}")


run(bench, "Trim of one sample")
