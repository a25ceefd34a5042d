# Drift bench: box-method drift after trim, both ranges

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import run, trim_part  # noqa: E402
from ossira.measure import agreement_pct, box_ppm, read_temperature_sweep  # noqa: E402
from ossira.spice import SimulationError  # noqa: E402

COLD = -40.0
HOT = 105.0
STEP = 5.0
SWEEP_AGREEMENT_PCT = 0.1


def bench(reference, settings):
    untrimmed, code = trim_part(reference)
    vdd = settings["vdd"]

    for rng, label in ((0, "20u"), (1, "5u")):
        # Start the part at both ends of the range
        ends = [
            reference.settled_current(code=code, rng=rng, temp=temp, vdd=vdd)
            for temp in (COLD, HOT)
        ]

        # Sweep temperature from the cold operating point
        sweep = settings["folder"] / f"sweep_{label}.txt"
        reference.prepare(code, rng, COLD, vdd)
        reference.command(f"dc temp {COLD} {HOT} {STEP}\nwrdata {sweep} i(vlane)")
        temperatures, currents = read_temperature_sweep(sweep, COLD, HOT, STEP)

        # Hold the sweep to the transient starts
        agreement = agreement_pct([currents[0], currents[-1]], ends)
        print(f"sweep_agreement_{label}_pct = {agreement:.4f}")
        if agreement > SWEEP_AGREEMENT_PCT:
            raise SimulationError(
                f"{label} sweep differs from the transient starts by {agreement:.3f}%"
            )
        print(f"iout_cold_{label}_ua = {ends[0] * 1e6:.4f}")
        print(f"iout_hot_{label}_ua = {ends[1] * 1e6:.4f}")
        print(f"box_{label}_ppm = {box_ppm(temperatures, currents):.2f}")


run(bench, "Drift after trim")
