# Start-up release figures

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    MeasurementError,
    crossing_time,
    read_waveforms,
    value_at,
    window_mean,
)

AVERAGE = 5e-6
LEGS = {"p": "ptat", "c": "ctat"}


def body(folder, argv):
    if argv:
        raise MeasurementError(f"unexpected arguments: {' '.join(argv)}")

    # Read the cores at their operating point and the swept legs
    times, cores = read_waveforms(folder / "release_cores.txt", ["core_p", "core_c"])
    sweep, legs = read_waveforms(folder / "release_legs.txt", ["sense_p", "inj_p", "sense_c", "inj_c"], scale="v-sweep")
    print(f"release: cores to {times[-1] * 1e6:g} us, legs swept over {sweep[0]:g} to {sweep[-1]:g} V")

    for leg, name in LEGS.items():
        # Take the sense voltage of the running core over the last 5 us
        operating = window_mean(times, cores[f"core_{leg}"], times[-1] - AVERAGE, times[-1])
        if operating <= 0:
            raise MeasurementError(f"the {name} core's sense voltage is {operating:g} V, so the core is off")

        # Find where the injection falls to half its largest value
        injection = legs[f"inj_{leg}"]
        if max(injection) <= 0:
            raise MeasurementError(f"the {name} leg injects nothing over the sweep")
        gate = crossing_time(sweep, injection, 0.5 * max(injection), rising=False)
        released = value_at(sweep, legs[f"sense_{leg}"], gate)

        # Refer the sense voltage there to the running core's
        print(f"{name}_sense_v = {operating:.4f}")
        print(f"{name}_release_sense_v = {released:.4f}")
        print(f"{name}_release_vsg_v = {gate:.4f}")
        print(f"{name}_ratio_pct = {100 * released / operating:.3f}")


post(body)
