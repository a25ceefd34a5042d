# Range toggle figures

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    MeasurementError,
    crossings,
    overshoot_pct,
    read_waveforms,
    settle_time,
    window_mean,
)

RECORD = "toggle.txt"
AVERAGE = 5e-6
TOLERANCE = 0.01
EDGE = 0.02


def body(folder, argv):
    if argv:
        raise MeasurementError(f"unexpected arguments: {' '.join(argv)}")

    # Find where RANGE starts to rise and to fall
    # Each edge starts where the pin leaves its level by 2% of the swing, so
    # that the first segment ends before the output can react to the second.
    times, signals = read_waveforms(folder / RECORD, ["pin", "iout"])
    pin, iout = signals["pin"], signals["iout"]
    low, high = min(pin), max(pin)
    rises = [time for time, rising in crossings(times, pin, low + EDGE * (high - low)) if rising]
    falls = [time for time, rising in crossings(times, pin, high - EDGE * (high - low)) if not rising]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"RANGE must rise once and then fall once, not {len(rises)} and {len(falls)} times")
    edges = [rises[0], falls[0]]
    print(f"toggle: RANGE rises at {edges[0] * 1e6:g} us and falls at {edges[1] * 1e6:g} us")

    # Settle after each edge against the level that its segment ends at
    # A level is read up to the last point before an edge, because a point
    # drawn between that and the next one already leans towards the new level.
    settled = [max(time for time in times if time < edge) for edge in edges]
    before = window_mean(times, iout, settled[0] - AVERAGE, settled[0])
    backs, peaks = [], []
    for edge, end, label in zip(edges, (settled[1], times[-1]), ("5u", "20u")):
        final = window_mean(times, iout, end - AVERAGE, end)
        backs.append(settle_time(times, iout, final, TOLERANCE, start=edge, end=end))
        peaks.append(overshoot_pct(times, iout, final, edge, end))
        print(f"iout_{label}_ua = {final * 1e6:.4f}")
        print(f"back_{label}_us = {backs[-1] * 1e6:.4f}")
        print(f"peak_{label}_pct = {peaks[-1]:.4f}")

    # Report the worse edge, and the 20 uA level against the one before
    print(f"back_us = {max(backs) * 1e6:.4f}")
    print(f"peak_pct = {max(peaks):.4f}")
    print(f"return_differ_pct = {100 * (final / before - 1):.4f}")


post(body)
