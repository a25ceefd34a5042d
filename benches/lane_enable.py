# Lane enable figures

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import (  # noqa: E402
    MeasurementError,
    crossings,
    read_waveforms,
    settle_time,
    window_mean,
)

RECORD = "lane_enable.txt"
AVERAGE = 5e-6
TOLERANCE = 0.01
TURN_ON = 0.005
EDGE = 0.02


def edges_of(times, pin):
    low, high = min(pin), max(pin)
    falls = [time for time, rising in crossings(times, pin, high - EDGE * (high - low)) if not rising]
    rises = [time for time, rising in crossings(times, pin, low + EDGE * (high - low)) if rising]
    rises = [time for time in rises if falls and time > falls[0]]
    if len(falls) != 1 or len(rises) != 1:
        raise MeasurementError(f"EN7 must fall once and then rise once, not {len(falls)} and {len(rises)} times")
    return [falls[0], rises[0]]


def lane0_moves(times, iout, edges, prefix=""):
    """Peak move and time back within 1% of lane 0 after each EN edge."""
    settled = [max(time for time in times if time < edge) for edge in edges]
    before = window_mean(times, iout, settled[0] - AVERAGE, settled[0])
    peaks, backs = [], []
    for edge, end, label in zip(edges, (settled[1], times[-1]), ("disable", "enable")):
        final = window_mean(times, iout, end - AVERAGE, end)
        segment = [value for time, value in zip(times, iout) if edge <= time <= end]
        peaks.append(max(abs(100 * (value / final - 1)) for value in segment))
        backs.append(settle_time(times, iout, final, TOLERANCE, start=edge, end=end))
        print(f"{prefix}peak_{label}_pct = {peaks[-1]:.4f}")
        print(f"{prefix}back_{label}_us = {backs[-1] * 1e6:.4f}")
    print(f"{prefix}peak_pct = {max(peaks):.4f}")
    print(f"{prefix}back_us = {max(backs) * 1e6:.4f}")
    return final / before


def body(folder, argv):
    parser = argparse.ArgumentParser(description="Lane 0's move when other lanes are disabled and enabled")
    parser.add_argument("--counts", type=int, nargs="*", default=[],
                        help="also read lane_enable_N.txt, with N lanes switched, as peak_N_pct and back_N_us")
    options = parser.parse_args(argv)

    # Find where EN7 starts to fall and to rise
    times, signals = read_waveforms(folder / RECORD, ["pin", "iout", "lane7"])
    pin, iout, lane7 = signals["pin"], signals["iout"], signals["lane7"]
    edges = edges_of(times, pin)
    print(f"lane_enable: EN7 falls at {edges[0] * 1e6:g} us and rises at {edges[1] * 1e6:g} us")

    # Check that lane 7 follows its pin
    settled = [max(time for time in times if time < edge) for edge in edges]
    off = window_mean(times, lane7, settled[1] - AVERAGE, settled[1])
    on = window_mean(times, lane7, times[-1] - AVERAGE, times[-1])
    print(f"lane7_off_na = {off * 1e9:.4f}")
    print(f"lane7_on_ua = {on * 1e6:.4f}")
    if not abs(off) < 0.01 * on:
        raise MeasurementError(f"lane 7 carries {off * 1e9:.3f} nA while disabled and {on * 1e6:.3f} uA enabled")

    # Time lane 7's own turn-on to within 0.5% of its final current
    turn_on = settle_time(times, lane7, on, TURN_ON, start=edges[1])
    print(f"turn_on_us = {turn_on * 1e6:.4f}")

    # Measure lane 0 after each edge against the level that its segment ends at
    ratio = lane0_moves(times, iout, edges)
    print(f"return_differ_pct = {100 * (ratio - 1):.4f}")

    # Measure lane 0 with fewer lanes switched, where the deck wrote them
    for count in options.counts:
        times, signals = read_waveforms(folder / f"lane_enable_{count}.txt", ["pin", "iout", "lane7"])
        lane0_moves(times, signals["iout"], edges_of(times, signals["pin"]), prefix=f"lanes_{count}_")


post(body)
