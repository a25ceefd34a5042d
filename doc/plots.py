# Datasheet plots from a sign-off run

import argparse
import csv
import io
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.measure import (  # noqa: E402
    REJECTION_CODES,
    REJECTION_LANE_SETS,
    REJECTION_RANGES,
    MeasurementError,
    read_waveforms,
    rejection_cases,
    rejection_sweep_file,
    run_commit,
)
from ossira.spice import SimulationError, parse_figures  # noqa: E402
from ossira.trim import TARGET  # noqa: E402

LIMITS = ROOT / "signoff" / "ossira.limits.toml"
OUTPUT = ROOT / "doc" / "plots"
RANGES = {"20u": TARGET, "5u": TARGET / 4}
CASE_FREQUENCY = 1e6
CASE_AGREEMENT_DB = 1e-3
SIZE = (6.4, 4.0)
DPI = 100
PALETTE = 128
STARTUP_WINDOW = 30e-6
ENABLE_AVERAGE = 5e-6
ENABLE_PEAK_PCT = 5.0
ENABLE_BEFORE = 10e-6
COLOURS = ["C0", "C1", "C3", "C2", "C4", "C5"]
KICK_COUNTS = [1, 2, 4, 7]
KICK_FIGURES = {
    "lane_enable": {1: "peak_pct", 2: "lanes_2_peak_pct", 4: "lanes_4_peak_pct"},
    "lanes_at_once": {7: "peak_pct"},
}
CODE_COLOURS = {0: "C0", 31: "C1", -31: "C3"}
RANGE_STYLES = {0: "-", 1: "--"}
SET_TITLES = {1: "lane 0 alone", 8: "eight lanes"}
TEMPERATURE_STYLES = ["-", "--", ":"]
WHERE_SAMPLE = re.compile(r"^(?P<corner>\S+)(?: .*)? sample (?P<sample>\d+)$")

plt.rcParams.update(
    {
        "font.size": 8,
        "axes.labelsize": 8,
        "legend.fontsize": 7,
        "xtick.labelsize": 7,
        "ytick.labelsize": 7,
        "lines.linewidth": 1.0,
    }
)


class PlotError(Exception):
    """A run folder or limits file that cannot be plotted."""


# Specification

def read_limits(path):
    """Corner names in the specification's order, and its rows by name."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} is not valid TOML: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise PlotError(f"{path} lists no named corners")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    return corners, rows


def row_of(rows, name):
    if name not in rows:
        raise PlotError(f"the limits file has no row {name}")
    return rows[name]


def limit(rows, name, key):
    """One bound of a row, as a finite number."""
    value = row_of(rows, name).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"row {name} has no numeric {key}")
    return float(value)


def row_corners(rows, name, corners):
    """Corners at which a row holds, in the specification's order."""
    named = row_of(rows, name).get("corners", corners)
    unknown = [corner for corner in named if corner not in corners]
    if unknown:
        raise PlotError(f"row {name} names unknown corners: {', '.join(unknown)}")
    return [corner for corner in corners if corner in named]


def row_temperatures(rows, name):
    """Temperatures that a row's at table lists."""
    temperatures = row_of(rows, name).get("at", {}).get("temp")
    if not isinstance(temperatures, list) or not temperatures:
        raise PlotError(f"row {name} lists no temperatures")
    return [float(temperature) for temperature in temperatures]


# Run folders

CONFIGURATION = "signoff/ossira.toml"


def read_commit(run):
    """The run's name by configuration and commit."""
    return f"signoff run {CONFIGURATION}, commit {run_commit(run)}"


def folder_of(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def parse_run_name(name, corners):
    """Corner and settings of a run folder such as slow_lowres_temp_-40."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            if len(words) % 2 == 0:
                return corner, dict(zip(words[::2], words[1::2]))
    raise PlotError(f"run folder {name} names no corner of the specification")


def run_folders(folder, corners):
    """Every run folder of a bench, with its corner and settings."""
    found = []
    for path in sorted(folder.iterdir()):
        if path.is_dir():
            corner, settings = parse_run_name(path.name, corners)
            found.append((path, corner, settings))
    if not found:
        raise PlotError(f"{folder} holds no run folders")
    return found


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


# Readers

def waveforms(path, names, scale="time"):
    """Columns of a wrdata record, with the record named in any error."""
    try:
        return read_waveforms(path, names, scale)
    except MeasurementError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from None


def read_sweep(path):
    """Temperatures and currents of a wrdata temperature sweep."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    temperatures, currents = [], []
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise PlotError(f"{path} line {index} has {len(fields)} fields, not 2")
        temperatures.append(number(fields[0], f"{path} line {index}"))
        currents.append(number(fields[1], f"{path} line {index}"))
    if len(temperatures) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise PlotError(f"{path}: the temperatures do not rise")
    if min(currents) <= 0:
        raise PlotError(f"{path} holds a current that is not positive")
    return np.array(temperatures), np.array(currents)


def read_drift(spec, corners):
    """Temperature sweeps after trim, both ranges, at every corner."""
    folder = folder_of(spec, "drift")
    sweeps = {}
    for corner in corners:
        sweeps[corner] = {}
        for label in RANGES:
            path = folder / corner / f"sweep_{label}.txt"
            sweeps[corner][label] = read_sweep(path)
            print(f"read {path} ({len(sweeps[corner][label][0])} points)")
        first, second = (sweeps[corner][label][0] for label in RANGES)
        if len(first) != len(second) or np.any(first != second):
            raise PlotError(f"the sweeps at {corner} differ in temperature")
    return sweeps


def read_trim_errors(path, row, corners, samples):
    """Errors after trim of one row, by corner, in sample order."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = {corner: {} for corner in corners}
    with handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            where = f"{path} line {reader.line_num}"
            match = WHERE_SAMPLE.match(record["where"] or "")
            if not match:
                raise PlotError(f"{where}: no corner and sample in {record['where']!r}")
            corner, sample = match["corner"], int(match["sample"])
            if corner not in found:
                raise PlotError(f"{where}: {row} at corner {corner}, which the row does not list")
            if sample in found[corner]:
                raise PlotError(f"{where}: {row} sample {sample} at {corner} appears twice")
            found[corner][sample] = number(record["value"], where)
    errors = {}
    for corner in corners:
        if sorted(found[corner]) != list(range(1, samples + 1)):
            raise PlotError(f"{path} holds {len(found[corner])} {row} samples at {corner}, not samples 1 to {samples}")
        errors[corner] = np.array([found[corner][sample] for sample in range(1, samples + 1)])
    print(f"read {path}: {row}, {samples} samples at {', '.join(corners)}")
    return errors


def read_ramps(spec, corners, temperatures):
    """Start-up waveforms by corner and temperature."""
    folder = folder_of(spec, "ramp_fast")
    expected = {(corner, temperature) for corner in corners for temperature in temperatures}
    ramps = {}
    for path, corner, settings in run_folders(folder, corners):
        if set(settings) != {"temp"}:
            raise PlotError(f"run folder {path.name} is not one corner at one temperature")
        temperature = number(settings["temp"], f"run folder {path.name}")
        if (corner, temperature) not in expected:
            raise PlotError(f"run folder {path.name} is not a corner and temperature of the specification")
        record = path / "settle.txt"
        times, signals = waveforms(record, ["iout", "vr1", "vr2"])
        ramps[corner, temperature] = (np.array(times), {name: np.array(values) for name, values in signals.items()})
        print(f"read {record} ({len(times)} points)")
    missing = sorted(expected - set(ramps))
    if missing:
        names = ", ".join(f"{corner} at {temperature:g} C" for corner, temperature in missing)
        raise PlotError(f"{folder} has no ramp for {names}")
    return ramps


def read_enable(spec, corners):
    """EN7 and lane 0 of every lane enable run, by corner."""
    folder = folder_of(spec, "lane_enable")
    records = {}
    for path, corner, settings in run_folders(folder, corners):
        if settings:
            raise PlotError(f"run folder {path.name} is not one corner at its own supply and temperature")
        record = path / "lane_enable.txt"
        times, signals = waveforms(record, ["pin", "iout", "lane7"])
        records[corner] = (np.array(times), {name: np.array(values) for name, values in signals.items()})
        print(f"read {record} ({len(times)} points)")
    return records


def post_figures(path, names):
    """Named figures from the post log of one run folder."""
    record = path / "post.log"
    if not record.is_file():
        raise PlotError(f"{path} holds no post.log")
    try:
        figures = parse_figures(record.read_text())
    except SimulationError as error:
        raise PlotError(f"{record}: {error}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{record} gives no {', '.join(missing)}")
    print(f"read {record}")
    return figures


def read_kicks(spec, corners):
    """Lane 0's peak move against the number of lanes switched at once, by corner."""
    kicks = {}
    for bench, counts in KICK_FIGURES.items():
        for path, corner, settings in run_folders(folder_of(spec, bench), corners):
            if settings:
                raise PlotError(f"run folder {path.name} is not one corner at its own supply and temperature")
            figures = post_figures(path, list(counts.values()))
            for count, name in counts.items():
                kicks.setdefault(corner, {})[count] = figures[name]
    incomplete = [corner for corner, peaks in kicks.items() if sorted(peaks) != KICK_COUNTS]
    if incomplete:
        raise PlotError(f"lane_enable and lanes_at_once do not both hold {', '.join(incomplete)}")
    return {corner: [peaks[count] for count in KICK_COUNTS] for corner, peaks in kicks.items()}


def sweep_at(frequencies, values, frequency, where):
    matches = [index for index, point in enumerate(frequencies) if abs(point / frequency - 1) < 1e-9]
    if not matches:
        raise PlotError(f"{where} has no point at {frequency:g} Hz")
    return values[matches[0]]


def read_rejection(spec, corners):
    """Rejection sweeps of the twelve cases at every corner present, by corner and enable set."""
    folder = folder_of(spec, "psrr")
    sweeps = {}
    for path, corner, settings in run_folders(folder, corners):
        if settings:
            raise PlotError(f"run folder {path.name} is not a corner alone")

        # Read the case lines that the 1 MHz figures came from
        log = path / "run.log"
        try:
            cases = rejection_cases(log.read_text(), REJECTION_LANE_SETS.values())
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error.strerror}") from None
        except MeasurementError as error:
            raise PlotError(f"{log}: {error}") from None
        print(f"read {log} ({len(cases)} cases)")

        # Read each sweep and hold it to its case line
        sweeps[corner] = {lanes: {} for lanes in REJECTION_LANE_SETS}
        for case in cases:
            record = path / rejection_sweep_file(case.lanes, case.rng, case.code)
            if not record.is_file():
                raise PlotError(f"{record} is missing; the psrr bench writes it, so rerun psrr or give --psrr")
            frequencies, signals = waveforms(record, ["rejection"], scale="frequency")
            at_case = sweep_at(frequencies, signals["rejection"], CASE_FREQUENCY, record)
            if abs(at_case - case.rejection_db) > CASE_AGREEMENT_DB:
                raise PlotError(
                    f"{record} gives {at_case:.4f} dB at 1 MHz, but the log gives "
                    f"{case.rejection_db:.4f} dB for case {case.name}"
                )
            sweeps[corner][case.lanes][case.rng, case.code] = (np.array(frequencies), np.array(signals["rejection"]))
            print(f"read {record} ({len(frequencies)} points)")
    return {corner: sweeps[corner] for corner in corners if corner in sweeps}


# Figures

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(figure, path, source):
    figure.text(0.995, 0.005, f"run: {source}", ha="right", va="bottom", fontsize=6, color="0.45")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store the figure with a palette, which keeps each file near a quarter of its RGBA size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "generated by doc/plots.py")
    info.add_text("Source", str(source))
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, format="PNG", optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_iout_temperature(sweeps, colours, path, source):
    figure, axes = new_figure(1, 2)
    for axis, (label, target) in zip(axes, RANGES.items()):
        for corner, ranges in sweeps.items():
            temperatures, currents = ranges[label]
            axis.plot(temperatures, currents * 1e6, color=colours[corner], label=corner)
        axis.axhline(target * 1e6, color="0.3", linestyle=":")
        axis.annotate(
            f"target {target * 1e6:g} uA",
            (1, target * 1e6),
            xycoords=("axes fraction", "data"),
            xytext=(-3, 2),
            textcoords="offset points",
            ha="right",
            va="bottom",
            fontsize=7,
            color="0.3",
        )
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel(f"IOUT, {label[:-1]} uA range (uA)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="lower center")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, source)


def plot_trim_error(errors, bounds, colours, path, source):
    figure, axes = new_figure(1, 2)
    for axis, (label, by_corner) in zip(axes, errors.items()):
        low, high = bounds[label]
        for index, (corner, values) in enumerate(by_corner.items()):
            # Spread the samples across the column in sample order
            spread = np.linspace(-0.25, 0.25, len(values))
            axis.plot(index + spread, values, "o", markersize=3, color=colours[corner], alpha=0.8)
        for bound in (low, high):
            axis.axhline(bound, color="C3", linestyle="--", linewidth=1.0)
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.set_xticks(range(len(by_corner)), list(by_corner))
        axis.set_xlim(-0.6, len(by_corner) - 0.4)
        axis.set_ylim(1.2 * low, 1.2 * high)
        axis.set_ylabel(f"Error after trim, {label[:-1]} uA range (%)")
        axis.grid(True, axis="y", alpha=0.3)
        bounds_text = f"limits \u00b1{high:g}%" if low == -high else f"limits {low:g}% and {high:g}%"
        axis.text(len(by_corner) - 0.45, high, bounds_text, ha="right", va="bottom", fontsize=7, color="C3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, source)


def plot_rejection(sweeps, bound, path, source):
    # One row of panels for each enable set, one column for each corner
    figure, axes = new_figure(len(REJECTION_LANE_SETS), len(sweeps), sharex=True, sharey=True, squeeze=False)
    for column, (corner, by_set) in enumerate(sweeps.items()):
        for row, lanes in enumerate(REJECTION_LANE_SETS):
            axis = axes[row][column]
            for (rng, code), (frequencies, rejection) in by_set[lanes].items():
                axis.semilogx(frequencies, rejection, color=CODE_COLOURS[code], linestyle=RANGE_STYLES[rng])
            axis.plot([CASE_FREQUENCY], [bound], marker="^", color="k", markersize=6, linestyle="none")
            axis.axhline(bound, color="0.3", linestyle=":", linewidth=0.8)
            axis.axvline(CASE_FREQUENCY, color="0.3", linestyle=":", linewidth=0.8)
            axis.grid(True, which="both", alpha=0.3)
            axis.set_title(f"{corner}, {SET_TITLES[lanes]}", fontsize=7)
        axes[-1][column].set_xlabel("Frequency (Hz)")
    for row in axes:
        row[0].set_ylabel("Supply rejection (dB)")

    # Share one legend below the panels
    handles = [
        Line2D([], [], color=CODE_COLOURS[code], label=f"code {code:+d}" if code else "code 0")
        for code in REJECTION_CODES
    ]
    handles += [
        Line2D([], [], color="0.3", linestyle=RANGE_STYLES[rng], label=f"{name[:-1]} uA range")
        for rng, name in REJECTION_RANGES.items()
    ]
    handles.append(Line2D([], [], color="k", marker="^", linestyle="none", label=f"limit {bound:g} dB at 1 MHz"))
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), bbox_to_anchor=(0.5, 0.04), frameon=False)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, path, source)


def plot_startup(ramps, corners, temperatures, colours, path, source):
    styles = dict(zip(temperatures, TEMPERATURE_STYLES))
    figure, axes = new_figure(3, 1, sharex=True)
    panels = [("iout", 1e6, "IOUT (uA)"), ("vr1", 1e3, "VR1, PTAT (mV)"), ("vr2", 1.0, "VR2, CTAT (V)")]
    for axis, (name, scale, label) in zip(axes, panels):
        for (corner, temperature), (times, signals) in ramps.items():
            axis.plot(times * 1e6, signals[name] * scale, color=colours[corner], linestyle=styles[temperature])
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("Time from the start of the 10 us supply ramp (us)")
    end = min(STARTUP_WINDOW, max(times[-1] for times, _ in ramps.values()))
    axes[-1].set_xlim(0, end * 1e6)
    print(f"note: {path.name} shows the first {end * 1e6:g} us of each record")
    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in corners]
    handles += [
        Line2D([], [], color="0.3", linestyle=styles[temperature], label=f"{temperature:g} C")
        for temperature in temperatures
    ]
    figure.legend(handles=handles, loc="center right")
    figure.tight_layout(rect=(0, 0.03, 0.84, 1))
    save(figure, path, source)


def plot_lane_enable(records, colours, path, source):
    """EN7 and the move of lane 0 from its level at the end of each segment."""
    figure, (pin_axis, lane_axis) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2.5]})
    falls = []
    for corner, (times, signals) in records.items():
        pin, iout = signals["pin"], signals["iout"]
        # Each segment (before the fall, between the edges, after the rise) against its own end level
        high = pin > (pin.max() + pin.min()) / 2
        drops = np.nonzero(high[:-1] & ~high[1:])[0]
        if len(drops):
            falls.append(times[drops[0] + 1])
        segment = np.concatenate(([0], np.cumsum(np.abs(np.diff(high.astype(int))))))
        move = np.empty_like(iout)
        for index in np.unique(segment):
            where = segment == index
            tail = where & (times >= times[where].max() - ENABLE_AVERAGE)
            move[where] = 100 * (iout[where] / iout[tail].mean() - 1)
        pin_axis.plot(times * 1e6, pin, color=colours[corner], label=corner)
        lane_axis.plot(times * 1e6, move, color=colours[corner], label=corner)
    # Start 10 us before the first disable, after power-up has settled
    if falls:
        lane_axis.set_xlim(1e6 * (min(falls) - ENABLE_BEFORE), None)
    for bound in (-ENABLE_PEAK_PCT, ENABLE_PEAK_PCT):
        lane_axis.axhline(bound, color="0.3", linestyle=":")
    for bound in (-1, 1):
        lane_axis.axhline(bound, color="0.6", linestyle="--", linewidth=0.7)
    pin_axis.set_ylabel("EN7 (V)")
    lane_axis.set_ylabel("lane 0 move from its end level (%)")
    lane_axis.set_xlabel("Time (us)")
    lane_axis.set_ylim(-2 * ENABLE_PEAK_PCT, 2 * ENABLE_PEAK_PCT)
    for axis in (pin_axis, lane_axis):
        axis.grid(True, alpha=0.3)
    lane_axis.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, source)


def plot_kicks(kicks, bound, colours, path, source):
    """Peak move of lane 0 against the number of lanes switched at once."""
    figure, axis = new_figure()
    for corner, peaks in kicks.items():
        axis.plot(KICK_COUNTS, peaks, marker="o", color=colours[corner], label=corner)
    axis.axhline(bound, color="0.3", linestyle=":")
    axis.set_xticks(KICK_COUNTS)
    axis.set_xlabel("Lanes disabled or enabled at once")
    axis.set_ylabel("lane 0 peak move, worse edge (%)")
    axis.set_ylim(0, 1.2 * bound)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, source)


# Main

def make_plots(run, limits=LIMITS, output=OUTPUT, psrr_run=None):
    """Read one run folder and write the five datasheet figures."""
    run = pathlib.Path(run)
    psrr_run = run if psrr_run is None else pathlib.Path(psrr_run)
    output = pathlib.Path(output)
    for folder in (run, psrr_run):
        if not (folder / "spec").is_dir():
            raise PlotError(f"{folder} holds no spec folder; give the output folder of a signoff run")
    source, psrr_source = read_commit(run), read_commit(psrr_run)
    corners, rows = read_limits(limits)
    print(f"read {limits} ({len(corners)} corners)")
    if len(corners) > len(COLOURS):
        raise PlotError(f"{limits} lists more corners than there are colours ({len(COLOURS)})")
    colours = dict(zip(corners, COLOURS))
    spec = run / "spec"

    # Read every record before drawing, so that a bad one writes no figure
    drift_corners = row_corners(rows, "drift_20u", corners)
    sweeps = read_drift(spec, drift_corners)
    errors, bounds = {}, {}
    for label in RANGES:
        row = f"trim_error_{label}"
        samples = row_of(rows, row).get("samples")
        if not isinstance(samples, int) or samples < 1:
            raise PlotError(f"row {row} gives no sample count")
        errors[label] = read_trim_errors(spec / "values.csv", row, row_corners(rows, row, corners), samples)
        bounds[label] = (limit(rows, row, "min"), limit(rows, row, "max"))
    rejection = read_rejection(psrr_run / "spec", corners)
    rejection_bound = limit(rows, "psrr_1mhz", "min")
    absent = [corner for corner in row_corners(rows, "psrr_1mhz", corners) if corner not in rejection]
    if absent:
        print(
            f"note: the rejection plot shows {', '.join(rejection)} alone, "
            f"because {psrr_run} has no psrr run at {', '.join(absent)}"
        )
    ramp_corners = row_corners(rows, "settle_fast_ramp", corners)
    temperatures = row_temperatures(rows, "settle_fast_ramp")
    if len(temperatures) > len(TEMPERATURE_STYLES):
        raise PlotError("row settle_fast_ramp lists more temperatures than there are line styles")
    ramps = read_ramps(spec, ramp_corners, temperatures)
    enables = read_enable(spec, corners)
    kicks = read_kicks(spec, corners)

    # Draw the figures
    plot_iout_temperature(sweeps, colours, output / "iout_temperature.png", source)
    plot_trim_error(errors, bounds, colours, output / "trim_error.png", source)
    plot_rejection(rejection, rejection_bound, output / "rejection.png", psrr_source)
    plot_startup(ramps, ramp_corners, temperatures, colours, output / "startup.png", source)
    plot_lane_enable(enables, colours, output / "lane_enable.png", source)
    plot_kicks(kicks, ENABLE_PEAK_PCT, colours, output / "lanes_at_once.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the output folder of one signoff run")
    parser.add_argument("run", help="output folder of signoff run signoff/ossira.toml, such as build/signoff/ossira")
    parser.add_argument("--psrr", metavar="RUN", help="take the psrr runs from this output folder instead")
    parser.add_argument("--limits", default=LIMITS, help="specification limits file (default: %(default)s)")
    parser.add_argument("--out", default=OUTPUT, help="folder for the PNG files (default: %(default)s)")
    options = parser.parse_args(argv)
    try:
        make_plots(options.run, options.limits, options.out, options.psrr)
    except (PlotError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
