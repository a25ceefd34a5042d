# Output compliance, output resistance and input thresholds from the pins sweeps

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    OP_TOLERANCE_PCT,
    MeasurementError,
    compliance_point,
    compliance_window,
    crossing_time,
    output_resistance,
    read_waveforms,
    value_at,
)
from ossira.spice import parse_figures  # noqa: E402

# Compliance tolerance on IOUT, and the nominal pin voltage the figures refer to
TOLERANCE_PCT = 0.5
NOMINAL_PIN = 1.0

# The pin ramp from 0 V, from 1 us after its start, in seconds
RAMP_START = 61e-6

# The 5 uA sweep must sit within this of a quarter of the seeded 20 uA point
RANGE_SANITY_PCT = 5.0


def body(folder, argv):
    echoed = parse_figures((folder / "run.log").read_text())
    for name in ("op_differ_pct", "iout_op", "pin_op", "vdda_v", "vccd_v"):
        if name not in echoed:
            raise MeasurementError(f"the deck printed no {name}")
    if echoed["op_differ_pct"] > OP_TOLERANCE_PCT:
        raise MeasurementError(f"the operating point differs from the ramp transient by {echoed['op_differ_pct']:.3f}%")

    # Compliance and output resistance in each range
    # Keep the ramp from 1 us after its start, and hold it to the seeded operating point
    expected = {"20u": (echoed["iout_op"], OP_TOLERANCE_PCT), "5u": (echoed["iout_op"] / 4, RANGE_SANITY_PCT)}
    for name in ("20u", "5u"):
        times, columns = read_waveforms(folder / f"compliance_{name}.txt", ["v(iout)", "i(vlane)", "@croute[i]"])
        ramp = [index for index, time in enumerate(times) if time >= RAMP_START]
        pins = [columns["v(iout)"][index] for index in ramp]
        currents = [columns["i(vlane)"][index] + columns["@croute[i]"][index] for index in ramp]

        # Stop where the pin no longer rises, once the output has run out of headroom
        end = next((index for index in range(1, len(pins)) if pins[index] <= pins[index - 1]), len(pins))
        pins, currents = pins[:end], currents[:end]
        target, tolerance = expected[name]
        at_op = compliance_point(pins, currents, echoed["pin_op"])
        if abs(at_op / target - 1) * 100 > tolerance:
            raise MeasurementError(f"the {name} sweep gives {at_op:.5g} A at the operating pin voltage, "
                                   f"not {target:.5g} A within {tolerance}%")
        low, high, low_open, high_open = compliance_window(pins, currents, NOMINAL_PIN, TOLERANCE_PCT)
        if low_open:
            print(f"note: {name} range holds within {TOLERANCE_PCT}% down to the sweep's end at {low:.3f} V")
        if high_open:
            raise MeasurementError(f"the {name} range holds up to VDDA, so the sweep found no upper end")
        print(f"compliance_low_{name}_v = {low:.4f}")
        print(f"compliance_high_{name}_v = {high:.4f}")
        print(f"rout_{name}_mohm = {output_resistance(pins, currents, NOMINAL_PIN) / 1e6:.2f}")

    # Input thresholds, read where the shifted line crosses half VDDA on the pin ramps
    half = echoed["vdda_v"] / 2
    times, columns = read_waveforms(folder / "thresholds.txt",
                                    ["v(trim4)", "v(xdut.t4)", "v(range)", "v(xdut.range_hv)"])
    for pin, line in (("trim", "v(xdut.t4)"), ("range", "v(xdut.range_hv)")):
        pin_column = columns[f"v({pin}4)" if pin == "trim" else "v(range)"]
        for edge, rising in (("rise", True), ("fall", False)):
            time = crossing_time(times, columns[line], half, rising)
            print(f"{pin}_{edge}_v = {value_at(times, pin_column, time):.4f}")

post(body)
