# Trim yield on the fitted model

import argparse
import math
import pathlib
import re
import statistics
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.bench import LANES, TRIM_TEMP, TRIM_VDD  # noqa: E402
from ossira.measure import MeasurementError, run_commit  # noqa: E402
from ossira.spice import Ngspice, SimulationError, parse_figures  # noqa: E402
from ossira.trim import TARGET, OutOfSpanError, StrayLaneError, trim_code  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SAMPLES = 10000
SEED = 20261225
BATCH = 500
LIMITS_PCT = {"20u": 1.0, "5u": 2.5}
LANE_FIGURES = tuple(f"lane{lane}_{label}_ua" for label in LIMITS_PCT for lane in LANES)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_27_vdd_3\.3_sample_(?P<sample>\d+)$")
CARD_FIELD = re.compile(r"(\w+)=(\S+)")


class YieldError(RuntimeError):
    """A run folder that cannot give the yield."""


def mismatch_set(spec, corner):
    """Untrimmed current, step gain, range ratio and trimmed lanes of each trim sample at a corner."""
    samples = []
    for folder in sorted((spec / "trim").iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match or match["corner"] != corner:
            continue
        log = folder / "command.log"
        try:
            figures = parse_figures(log.read_text())
        except (OSError, SimulationError) as error:
            raise YieldError(f"cannot read {log}: {error}") from None
        needed = ("untrimmed_ua", "trimmed_20u_ua", "trimmed_5u_ua", "step_gain_up_pct", "step_gain_down_pct",
                  *LANE_FIGURES)
        missing = [name for name in needed if name not in figures]
        if missing:
            raise YieldError(f"{log} lacks {', '.join(missing)}")
        samples.append(figures)
    if len(samples) < 10:
        raise YieldError(f"{spec / 'trim'} holds {len(samples)} trim samples at {corner}, fewer than 10")
    return samples


def spreads(samples):
    """Relative sigmas of the untrimmed current, the step gain, the range ratio and a lane.

    A lane's sigma in each range is pooled from every lane's deviation from
    its own part's eight-lane mean, with seven degrees of freedom a part
    because the mean takes one. The correlation of a lane's deviations in the
    two ranges comes from the same deviations.
    """
    untrimmed = [sample["untrimmed_ua"] for sample in samples]
    gains = [1 + sample[name] / 100 for sample in samples for name in ("step_gain_up_pct", "step_gain_down_pct")]
    ratios = [sample["trimmed_20u_ua"] / sample["trimmed_5u_ua"] for sample in samples]

    # Pool the lane deviations of every part
    deviations = {label: [] for label in LIMITS_PCT}
    for sample in samples:
        for label, values in deviations.items():
            lanes = [sample[f"lane{lane}_{label}_ua"] for lane in LANES]
            mean = statistics.fmean(lanes)
            values.extend(current / mean - 1 for current in lanes)
    freedom = len(samples) * (len(LANES) - 1)
    squares = {label: math.fsum(value * value for value in values) for label, values in deviations.items()}
    cross = math.fsum(full * quarter for full, quarter in zip(deviations["20u"], deviations["5u"]))
    if not all(squares.values()):
        raise YieldError("the trim samples' lanes do not differ, so their spread cannot be measured")

    return {
        "untrimmed": statistics.stdev(untrimmed) / statistics.mean(untrimmed),
        "step_gain": statistics.stdev(gains) / statistics.mean(gains),
        "ratio": statistics.stdev(ratios) / statistics.mean(ratios),
        "lane_20u": math.sqrt(squares["20u"] / freedom),
        "lane_5u": math.sqrt(squares["5u"] / freedom),
        "lane_correlation": cross / math.sqrt(squares["20u"] * squares["5u"]),
    }


def lane_factors(spread, draws):
    """Each lane's current over lane 0's, in the 20 uA and 5 uA ranges.

    draws holds two rows of eight standard normal draws a part (shape parts,
    2, 8). Lane 0 stands for the model, which was fitted on lane 0, so every
    lane is scaled by its own draw over lane 0's.
    """
    draws = numpy.asarray(draws, dtype=float)
    first, second = draws[..., 0, :], draws[..., 1, :]
    correlation = spread["lane_correlation"]
    full = 1 + spread["lane_20u"] * first
    quarter = 1 + spread["lane_5u"] * (correlation * first + math.sqrt(max(0.0, 1 - correlation ** 2)) * second)
    return full / full[..., :1], quarter / quarter[..., :1]


def read_card(path):
    """Fitted parameters of a model card written by the model bench."""
    try:
        text = path.read_text()
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error.strerror}") from None
    fields = dict(CARD_FIELD.findall(text))
    try:
        return {name: float(value) for name, value in fields.items()}
    except ValueError:
        raise YieldError(f"{path} holds a parameter that is not a number") from None


class ModelLane(Ngspice):
    """The fitted model in its lane deck, at the trim temperature and supply."""

    def start(self):
        self.command(f"alterparam vdd={TRIM_VDD}\nreset\noption temp={TRIM_TEMP}")

    def current(self, parameters, code, rng):
        """IOUT of one operating point. Each op leaves a plot behind, which
        slows ngspice down as thousands pile up, so every one is destroyed."""
        # ngspice's altermod takes only the first of several parameters, so give one a line
        lines = [f"altermod ossira_fitted {name}={value:.10g}" for name, value in parameters.items()]
        pins = [f"alter vtrim{bit} dc={1.8 * ((code >> bit) & 1)}" for bit in range(6)]
        pins.append(f"alter vrange dc={1.8 * rng}")
        figures = self.figures(
            "\n".join(lines + pins) + "\nop\n"
            "let iout = i(vlane)\n"
            'echo "iout = $&iout"\n'
            "destroy all"
        )
        if "iout" not in figures:
            raise SimulationError("the model's output current was not printed")
        return figures["iout"]


def run_corner(spec, steps, corner, samples, seed, report):
    """Trim each sample of one corner and return their records.

    spec holds the fitted model cards; steps holds the trim samples with their step gains.
    """
    folder = spec / "model" / corner
    card = read_card(folder / "ossira_fitted.lib")
    spread = spreads(mismatch_set(steps, corner))
    report(f"yield: {corner}: sigma untrimmed {100 * spread['untrimmed']:.3f}%,"
           f" step gain {100 * spread['step_gain']:.3f}%, ratio {100 * spread['ratio']:.3f}%,"
           f" lane {100 * spread['lane_20u']:.3f}% / {100 * spread['lane_5u']:.3f}%"
           f" (correlation {spread['lane_correlation']:.2f})")

    # Draw the samples from the corner's fixed seed, the lanes after the model's draws
    generator = numpy.random.default_rng(seed)
    draws = generator.standard_normal((samples, 3))
    full_factors, quarter_factors = lane_factors(spread, generator.standard_normal((samples, 2, len(LANES))))
    records = []

    # Restart ngspice for every batch, because each operation slows it down a little more
    for first in range(0, samples, BATCH):
        log = folder.parent / f"yield_{corner}_{first // BATCH}.log"
        with ModelLane(folder / "model_lane.sp", log=log) as lane:
            lane.start()
            for index, (untrimmed_z, gain_z, ratio_z) in enumerate(draws[first:first + BATCH], first):
                scale = 1 + spread["untrimmed"] * untrimmed_z
                parameters = {
                    "a1": card["a1"] * scale,
                    "a2": card["a2"] * scale,
                    "step_gain": card["step_gain"] * (1 + spread["step_gain"] * gain_z),
                    "ratio": card["ratio"] * (1 + spread["ratio"] * ratio_z),
                }
                untrimmed = lane.current(parameters, 0, 0)

                # Trim the mean of the part's eight lanes, as the test does
                try:
                    code = trim_code([untrimmed * factor for factor in full_factors[index]]).code_int
                except (OutOfSpanError, StrayLaneError):
                    records.append((untrimmed, None, None, None, None))
                    continue

                # Read lane 0 from the model and scale it to every lane
                full = lane.current(parameters, code, 0) * full_factors[index] / TARGET
                quarter = lane.current(parameters, code, 1) * quarter_factors[index] / (TARGET / 4)
                records.append((untrimmed, 100 * (full[0] - 1), 100 * (quarter[0] - 1),
                                100 * max(abs(full - 1)), 100 * max(abs(quarter - 1))))
        report(f"yield: {corner}: {min(first + BATCH, samples)} of {samples} samples")
    return records


def summary(records):
    """Fractions inside each limit and rejected, over every sample drawn, for lane 0 and for every lane."""
    total = len(records)
    kept = [record for record in records if record[1] is not None]
    figures = {
        "samples": total,
        "rejected": (total - len(kept)) / total,
        "least_ua": 1e6 * min(record[0] for record in records),
        "greatest_ua": 1e6 * max(record[0] for record in records),
    }
    columns = {"20u": (1, "20u"), "5u": (2, "5u"), "20u_lanes": (3, "20u"), "5u_lanes": (4, "5u")}
    for name, (column, label) in columns.items():
        limit = LIMITS_PCT[label]
        figures[f"inside_{name}"] = sum(abs(record[column]) <= limit for record in kept) / total
        figures[f"worst_{name}"] = max((abs(record[column]) for record in kept), default=float("nan"))
    return figures


def plot(results, path, source):
    """Error after trim against the untrimmed current, both ranges."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, sharex=True)
    for corner, records in results.items():
        kept = [record for record in records if record[1] is not None]
        untrimmed = [1e6 * record[0] for record in kept]
        for axis, column in zip(axes, (1, 2)):
            axis.plot(untrimmed, [record[column] for record in kept], ".", markersize=1, label=corner)
    for axis, (label, limit) in zip(axes, LIMITS_PCT.items()):
        axis.axhline(limit, color="black", linewidth=0.8)
        axis.axhline(-limit, color="black", linewidth=0.8)
        axis.set_xlabel("untrimmed IOUT, 20 uA range (uA)")
        axis.set_title(f"{label[:-1]} uA range, limit {limit}%", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("error after trim (%)")
    axes[0].legend(markerscale=8, fontsize=8)
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Trim yield on the fitted model")
    parser.add_argument("run", type=pathlib.Path, help="output folder of a signoff run of signoff/ossira.toml")
    parser.add_argument("--steps", type=pathlib.Path,
                        help="output folder of the trim bench run with its step gains (make steps);"
                             " the sign-off run by default")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--plot", type=pathlib.Path, default=ROOT / "doc" / "plots" / "trim_yield.png")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    steps = (arguments.steps or arguments.run) / "spec"

    def report(text):
        print(text, flush=True)

    results = {}
    try:
        source = (f"model fitted by signoff run signoff/ossira.toml, commit {run_commit(arguments.run)};"
                  f" step gains from make steps, commit {run_commit(arguments.steps or arguments.run)}")
        for offset, corner in enumerate(CORNERS):
            results[corner] = run_corner(spec, steps, corner, arguments.samples, arguments.seed + offset, report)
    except (YieldError, SimulationError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each corner and all of them together
    everything = [record for records in results.values() for record in records]
    for name, records in [*results.items(), ("all", everything)]:
        figures = summary(records)
        print(f"yield {name}: {figures['samples']} samples, inside 1.0% (20 uA) {100 * figures['inside_20u']:.2f}%"
              f" lane 0, {100 * figures['inside_20u_lanes']:.2f}% every lane,"
              f" inside 2.5% (5 uA) {100 * figures['inside_5u']:.2f}% lane 0,"
              f" {100 * figures['inside_5u_lanes']:.2f}% every lane, rejected {100 * figures['rejected']:.2f}%,"
              f" worst {figures['worst_20u']:.3f}% / {figures['worst_5u']:.3f}% lane 0,"
              f" {figures['worst_20u_lanes']:.3f}% / {figures['worst_5u_lanes']:.3f}% every lane,"
              f" untrimmed {figures['least_ua']:.3f} to {figures['greatest_ua']:.3f} uA")
    plot(results, arguments.plot, source)
    print(f"yield: wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
