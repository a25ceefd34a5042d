# Ramp settling figures

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.bench import post  # noqa: E402
from ossira.measure import read_waveforms, settle_time, window_mean  # noqa: E402

RECORD = "settle.txt"
ALONE = "settle_alone.txt"
FIGURES = {"iout": "settle_us", "vr1": "ptat_settle_us", "vr2": "ctat_settle_us"}
AVERAGE = 5e-6
TOLERANCE = 0.01


def settled_after(times, values, after):
    """Last exit from 1% of the mean over the record's last 5 us, from after on."""
    end = times[-1]
    final = window_mean(times, values, end - AVERAGE, end)
    return settle_time(times, values, final, TOLERANCE, start=after)


def body(folder, argv):
    parser = argparse.ArgumentParser(description="Settling times from the waveforms of a ramp deck")
    parser.add_argument("--after", type=float, required=True, help="time in s from which settling counts")
    parser.add_argument("--later", action="store_true", help="also print settle_us as the later of the core signals")
    parser.add_argument("--alone", action="store_true",
                        help="read iout of the lane 0 alone run too, and print settle_us as the later of both")
    parser.add_argument("signals", nargs="+", choices=list(FIGURES))
    options = parser.parse_args(argv)
    if options.later and "iout" in options.signals:
        parser.error("--later takes the core signals alone, because iout prints settle_us itself")
    if options.alone and "iout" not in options.signals:
        parser.error("--alone needs iout")

    # Read the waveforms that the deck wrote
    times, signals = read_waveforms(folder / RECORD, options.signals)
    print(f"settle: {len(times)} points to {times[-1] * 1e6:g} us in {RECORD}")

    # Take each final value over the last 5 us, then the last exit from 1%
    settled = {}
    for name in options.signals:
        settled[name] = settled_after(times, signals[name], options.after)
        if not (options.alone and name == "iout"):
            print(f"{FIGURES[name]} = {settled[name] * 1e6:.4f}")

    # Take the later of eight lanes and lane 0 alone
    if options.alone:
        alone_times, alone = read_waveforms(folder / ALONE, ["iout"])
        alone_settled = settled_after(alone_times, alone["iout"], options.after)
        print(f"settle_eight_us = {settled['iout'] * 1e6:.4f}")
        print(f"settle_alone_us = {alone_settled * 1e6:.4f}")
        print(f"settle_us = {max(settled['iout'], alone_settled) * 1e6:.4f}")

    # Take the later core for a start-up figure of the core alone
    if options.later:
        print(f"settle_us = {max(settled.values()) * 1e6:.4f}")


post(body)
