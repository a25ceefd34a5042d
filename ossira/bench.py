# Whole-reference runs for the command benches

import os
import pathlib
import sys

from ossira.measure import MeasurementError, agreement_pct, read_temperature_sweep
from ossira.spice import Ngspice, SimulationError
from ossira.trim import TARGET as TARGET_20U
from ossira.trim import OutOfSpanError, steps_needed, trim_code

ROOT = pathlib.Path(__file__).resolve().parents[1]
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
SETTLE_END = 50e-6
AVERAGE = 5e-6
# Print step of the settling transients, which also bounds ngspice's largest
# internal step. The ramp and start-up take their own smaller steps, and the
# settled averages agree with a 100 ns step to seven digits at tt, in about
# 85% of the time.
SETTLE_STEP = "500n"
# Settling after a RANGE flip, and a flip time beyond every transient (lane.inc's default)
FLIPPED = 12e-6
RANGE_HELD = 1

SWEEP_COLD = -40.0
SWEEP_HOT = 105.0
SWEEP_STEP = 5.0
SWEEP_AGREEMENT_PCT = 0.1

# The reference, transistors or model, on the lane's pins
DEVICE_UNDER_TEST = "XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira"
WHOLE_REFERENCE = (f".include {ROOT / 'cells' / 'ossira.spice'}", DEVICE_UNDER_TEST)

# Lanes of the whole reference, lane 0 first, and the source that reads each
LANES = range(8)
LANE_SOURCES = ["vlane"] + [f"vlane{lane}" for lane in LANES[1:]]

# echo prints six digits (0.1 nA at 20 uA), and print shows all seven that meas keeps
DIGITS = 12


def corner():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; run this bench through signoff")


def write_deck(settings, title, extra=(), top=WHOLE_REFERENCE, name="lane.sp"):
    """Write a lane deck for this corner with the given top level, by default the whole reference."""
    deck = settings["folder"] / name
    lines = [f"* {title}", f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {ROOT / 'benches' / 'lane.inc'}", *top, *extra, ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def pin_code(steps):
    """Sign-magnitude pin code of a signed step count, sign in bit 5."""
    if not -31 <= steps <= 31 or steps != int(steps):
        raise ValueError(f"{steps} is not a whole step count from -31 to +31")
    return int(steps) if steps >= 0 else 32 - int(steps)


def pin_commands(code, rng):
    """alterparam lines for the TRIM and RANGE pins."""
    lines = [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(6)]
    lines.append(f"alterparam rng={rng}")
    return lines


def temperature_sweep(simulator, path, probes):
    """Sweep temperature from -40 to 105 C in 5 C steps and read the probes.

    probes maps each record's name to its ngspice expression.
    """
    lines = [f"dc temp {SWEEP_COLD} {SWEEP_HOT} {SWEEP_STEP}"]
    lines += [f"let {name} = {expression}" for name, expression in probes.items()]
    lines += ["set wr_singlescale", f"wrdata {path} {' '.join(probes)}"]
    simulator.command("\n".join(lines))
    return read_temperature_sweep(path, SWEEP_COLD, SWEEP_HOT, SWEEP_STEP, list(probes))


class Reference(Ngspice):
    """The whole reference in one ngspice process, driven pin by pin."""

    def prepare(self, code, rng, temp, vdd, lane_shift=0.0, toggle=RANGE_HELD):
        lines = pin_commands(code, rng)
        lines += [f"alterparam vdd={vdd}", f"alterparam lane_shift={lane_shift}", f"alterparam ttoggle={toggle}"]
        lines += ["reset", f"option temp={temp}"]
        self.command("\n".join(lines))

    def averages(self, end, reads):
        """Run one settling transient to end and return the averages of reads.

        reads maps each figure's name to its ngspice expression and the window
        that it is averaged over, (expression, start, stop).
        """
        lines = [f"tran {SETTLE_STEP} {end}"]
        lines += [f"meas tran {name} avg {expression} from={start} to={stop}"
                  for name, (expression, start, stop) in reads.items()]
        lines.append(f"set numdgt={DIGITS}")
        lines += [f"print {name}" for name in reads]
        figures = self.figures("\n".join(lines))
        for name in reads:
            if name not in figures:
                raise SimulationError(f"{name} was not measured")
        return {name: figures[name] for name in reads}

    def settled(self, code=0, rng=0, temp=TRIM_TEMP, vdd=TRIM_VDD, lane_shift=0.0):
        """IOUT and its pin voltage after a 10 us supply ramp and 40 us of settling."""
        self.prepare(code, rng, temp, vdd, lane_shift)
        start = SETTLE_END - AVERAGE
        figures = self.averages(SETTLE_END, {"iout_settled": ("i(vlane)", start, SETTLE_END),
                                             "pin_settled": ("v(iout)", start, SETTLE_END)})
        return figures["iout_settled"], figures["pin_settled"]

    def settled_ranges(self, code=0, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """IOUT in the 20 uA range, then in the 5 uA range, from one transient.

        RANGE flips at the end of the usual settling, and the 5 uA range is read
        over the last 5 us of the 12 us after it: a flip moves only the steering
        cascodes' gates, and IOUT is back within 1% in well under 1 us. Keeps
        every lane of each range, lane 0 first, in self.lanes_20u and self.lanes_5u.
        """
        self.prepare(code, 0, temp, vdd, toggle=SETTLE_END)
        end = SETTLE_END + FLIPPED
        windows = {"20u": (SETTLE_END - AVERAGE, SETTLE_END), "5u": (end - AVERAGE, end)}
        reads = {f"lane{lane}_{label}": (f"i({source})", start, stop)
                 for label, (start, stop) in windows.items() for lane, source in zip(LANES, LANE_SOURCES)}
        figures = self.averages(end, reads)
        self.lanes_20u = [figures[f"lane{lane}_20u"] for lane in LANES]
        self.lanes_5u = [figures[f"lane{lane}_5u"] for lane in LANES]
        return self.lanes_20u[0], self.lanes_5u[0]

    def settled_current(self, code=0, rng=0, temp=TRIM_TEMP, vdd=TRIM_VDD, lane_shift=0.0):
        """IOUT at the end of a 10 us supply ramp and 40 us of settling."""
        return self.settled(code, rng, temp, vdd, lane_shift)[0]

    def held_sweep(self, path, code, rng, vdd, probes, ends=None):
        """Sweep temperature from the cold operating point, held to transient starts.

        IOUT must be among the probes as iout. Its ends must agree within
        0.1% with settled transients at -40 and 105 C, because a DC sweep can
        land on a false state of the self-biased cores. ends gives those two
        currents where the caller has them already (settled_ranges reads both
        ranges in one transient). Returns the temperatures, the records, both
        transient currents and their agreement.
        """
        if ends is None:
            ends = [self.settled_current(code, rng, temp, vdd) for temp in (SWEEP_COLD, SWEEP_HOT)]
        self.prepare(code, rng, SWEEP_COLD, vdd)
        temperatures, records = temperature_sweep(self, path, probes)
        agreement = agreement_pct([records["iout"][0], records["iout"][-1]], ends)
        if agreement > SWEEP_AGREEMENT_PCT:
            raise SimulationError(f"{path.name} differs from the transient starts by {agreement:.3f}%")
        return temperatures, records, ends, agreement


def untrimmed_lanes(reference):
    """IOUT of every lane, lane 0 first, at code 000000 after the usual settling."""
    reference.prepare(0, 0, TRIM_TEMP, TRIM_VDD)
    start = SETTLE_END - AVERAGE
    reads = {f"untrimmed_lane{lane}": (f"i({source})", start, SETTLE_END)
             for lane, source in zip(LANES, LANE_SOURCES)}
    figures = reference.averages(SETTLE_END, reads)
    return [figures[name] for name in reads]


def trim_part(reference, report=print, every_lane=False):
    """Measure the untrimmed current at 27 C and 3.3 V and choose its code.

    With every_lane, the same transient reads all eight lanes and the code is
    found on their mean, which the trim procedure refuses when a lane strays.
    A part outside the span gets the nearest end of the span, so that its
    error is still measured and reported. Returns lane 0's untrimmed current
    and the code.
    """
    lanes = untrimmed_lanes(reference) if every_lane else [reference.settled_current()]
    mean = sum(lanes) / len(lanes)
    steps = steps_needed(mean)
    try:
        code = trim_code(lanes).code_int
    except OutOfSpanError:
        code = pin_code(31 if steps > 0 else -31)
        report(f"note: part outside the span, trimmed with code {code}")

    report(f"untrimmed_ua = {lanes[0] * 1e6:.4f}")
    if every_lane:
        for lane, current in zip(LANES, lanes):
            report(f"untrimmed_lane{lane}_ua = {current * 1e6:.4f}")
        report(f"untrimmed_mean_ua = {mean * 1e6:.4f}")
    report(f"steps_needed = {steps:.3f}")
    report(f"code = {code}")
    return lanes[0], code


def run(bench, title, extra=()):
    """Run a bench body with a fresh ngspice process, turning failures into exit 1."""
    settings = corner()
    deck = write_deck(settings, title, extra)
    log = settings["folder"] / "ngspice.log"
    try:
        with Reference(deck, log=log) as reference:
            bench(reference, settings)
    except (SimulationError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.flush()


def post(body):
    """Run a post script body on the run folder of a deck, turning failures into exit 1."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("error: SIGNOFF_DIR is not set; run this script through signoff")
    try:
        body(pathlib.Path(folder), sys.argv[1:])
    except (OSError, MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.flush()
