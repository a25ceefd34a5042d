# Drift bench: box-method drift after trim, both ranges

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import run, trim_part  # noqa: E402
from ossira.measure import box_ppm  # noqa: E402


def bench(reference, settings):
    untrimmed, code = trim_part(reference)

    # Sweep each range from the cold operating point, held to both ends
    for rng, label in ((0, "20u"), (1, "5u")):
        temperatures, records, ends, agreement = reference.held_sweep(
            settings["folder"] / f"sweep_{label}.txt", code, rng, settings["vdd"], {"iout": "i(vlane)"}
        )
        print(f"sweep_agreement_{label}_pct = {agreement:.4f}")
        print(f"iout_cold_{label}_ua = {ends[0] * 1e6:.4f}")
        print(f"iout_hot_{label}_ua = {ends[1] * 1e6:.4f}")
        print(f"box_{label}_ppm = {box_ppm(temperatures, records['iout']):.2f}")


run(bench, "Drift after trim")
