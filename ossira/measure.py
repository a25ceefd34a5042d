# Figures taken from simulated currents

import bisect
import math
import pathlib
import re
from dataclasses import dataclass


class MeasurementError(ValueError):
    """A figure that cannot be taken from the data given."""


COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")


def run_commit(run):
    """The commit that make signoff or make steps wrote into a run folder."""
    path = pathlib.Path(run) / "commit"
    try:
        commit = path.read_text().strip()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}; a plot names its run by commit") from None
    if not COMMIT.match(commit):
        raise MeasurementError(f"{path} holds {commit!r}, not a commit")
    return commit


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError(f"no {what} given")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{what} hold a value that is not finite")
    return values


def error_pct(current, target):
    """Error of a current against its target, in percent."""
    current, target = _finite([current, target], "currents")
    if target <= 0 or current <= 0:
        raise MeasurementError("currents must be positive")
    return 100.0 * (current / target - 1.0)


def box_ppm(temperatures, currents):
    """Box-method drift in ppm/C.

    The box spans the largest and smallest current over the temperature
    range, and is referred to the mean current over the same points.
    """
    temperatures = _finite(temperatures, "temperatures")
    currents = _finite(currents, "currents")
    if len(temperatures) != len(currents):
        raise MeasurementError("temperatures and currents differ in length")
    if len(currents) < 2:
        raise MeasurementError("a box needs two points or more")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasurementError("the temperatures span no range")
    if min(currents) <= 0:
        raise MeasurementError("currents must be positive")
    mean = sum(currents) / len(currents)
    return 1e6 * (max(currents) - min(currents)) / (mean * span)


def _record(times, values):
    times = _finite(times, "times")
    values = _finite(values, "values")
    if len(times) != len(values):
        raise MeasurementError("times and values differ in length")
    if len(times) < 2:
        raise MeasurementError("a record needs two points or more")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times must rise")
    return times, values


def _window(times, start, end):
    if not times[0] <= start < end <= times[-1]:
        raise MeasurementError(f"the window {start:g} to {end:g} s lies outside the record")


def _interpolate(times, values, time):
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def _points(times, values, start, end):
    """The record between start and end, with both ends interpolated."""
    inner = [(time, value) for time, value in zip(times, values) if start < time < end]
    return [(start, _interpolate(times, values, start)), *inner, (end, _interpolate(times, values, end))]


def value_at(times, values, time):
    """Value of a piecewise-linear record at one time."""
    times, values = _record(times, values)
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{time:g} s lies outside the record")
    return _interpolate(times, values, time)


def window_mean(times, values, start, end):
    """Time-weighted mean of a piecewise-linear record from start to end."""
    times, values = _record(times, values)
    _window(times, start, end)
    points = _points(times, values, start, end)
    area = sum(0.5 * (first + second) * (later - earlier) for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (end - start)


def crossings(times, values, level):
    """Every crossing of a level, as (time, rising) pairs in time order."""
    times, values = _record(times, values)
    found = []
    for index in range(1, len(times)):
        first, second = values[index - 1], values[index]
        if first < level <= second or first > level >= second:
            time = times[index - 1] + (level - first) / (second - first) * (times[index] - times[index - 1])
            found.append((time, second > first))
    return found


def crossing_time(times, values, level, rising, after=None):
    """First crossing of a level in one direction, at or after a given time."""
    after = -math.inf if after is None else after
    for time, upward in crossings(times, values, level):
        if upward == rising and time >= after:
            return time
    direction = "rise" if rising else "fall"
    raise MeasurementError(f"the record does not {direction} through {level:g} after {after:g} s")


def settle_time(times, values, final, tolerance=0.01, start=0.0, end=None):
    """Time after start from which values stay within tolerance of final.

    The record is read up to end (its last point by default). The last exit
    from the band is interpolated between the last point outside it and the
    next, and a record that is still outside the band at end fails. Returns
    zero where the values never leave the band after start.
    """
    times, values = _record(times, values)
    final = _finite([final], "final values")[0]
    if final == 0:
        raise MeasurementError("the final value is zero")
    end = times[-1] if end is None else end
    _window(times, start, end)
    inside = [index for index, time in enumerate(times) if time <= end]
    errors = [values[index] / final - 1.0 for index in inside]
    outside = [index for index in inside if abs(errors[index]) > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == inside[-1]:
        raise MeasurementError(f"the record is not within {100 * tolerance:g}% of its final value at {end:g} s")
    edge = math.copysign(tolerance, errors[last])
    share = (edge - errors[last]) / (errors[last + 1] - errors[last])
    exit_time = times[last] + share * (times[last + 1] - times[last])
    return max(0.0, exit_time - start)


def overshoot_pct(times, values, final, start, end):
    """Largest excursion of a step response past its final value, in percent.

    The step direction is taken from the value at start against final, and
    only an excursion beyond final in that direction counts.
    """
    times, values = _record(times, values)
    final = _finite([final], "final values")[0]
    if final == 0:
        raise MeasurementError("the final value is zero")
    _window(times, start, end)
    points = _points(times, values, start, end)
    direction = 1.0 if points[0][1] < final else -1.0
    return max(0.0, *(100.0 * direction * (value / final - 1.0) for _, value in points))


def read_waveforms(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must hold the scale (time, or v-sweep for a DC sweep of vsweep)
    and then exactly the given vectors, in order. The scale must rise. Returns
    the scale and a dictionary of the columns by name.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} is empty")

    # Check the header
    (_, header), *rows = rows
    expected = [scale, *names]
    if [word.lower() for word in header] != [name.lower() for name in expected]:
        raise MeasurementError(f"{path} holds {' '.join(header)}, not {' '.join(expected)}")

    # Read every row as numbers
    columns = [[] for _ in expected]
    for number, fields in rows:
        if len(fields) != len(expected):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(expected)}")
        for column, field in zip(columns, fields):
            try:
                column.append(float(field))
            except ValueError:
                raise MeasurementError(f"{path} line {number}: {field!r} is not a number") from None
    for column in columns:
        _record(columns[0], column)
    return columns[0], dict(zip(names, columns[1:]))


def compliance_window(pins, currents, nominal_pin, tolerance_pct=0.5):
    """Lowest and highest pin voltage around the nominal one with the current within a tolerance.

    The reference current is the current at the nominal pin voltage. An end
    that reaches the end of the sweep is returned with a flag, because the
    current held there and the true end lies beyond.
    """
    pins, currents = _record(pins, currents)
    if not pins[0] <= nominal_pin <= pins[-1]:
        raise MeasurementError(f"the nominal pin voltage {nominal_pin:g} V lies outside the sweep")
    reference = _interpolate(pins, currents, nominal_pin)
    if reference <= 0:
        raise MeasurementError("the current at the nominal pin voltage must be positive")
    inside = [abs(current / reference - 1.0) * 100.0 <= tolerance_pct for current in currents]
    start = bisect.bisect_left(pins, nominal_pin)
    start = min(start, len(pins) - 1)
    if not inside[start]:
        raise MeasurementError("the current next to the nominal pin voltage is already out of tolerance")
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = start
    while high < len(pins) - 1 and inside[high + 1]:
        high += 1
    return pins[low], pins[high], low == 0, high == len(pins) - 1


def compliance_point(pins, currents, pin):
    """Current of a pin sweep at one pin voltage, which must lie inside the sweep."""
    pins, currents = _record(pins, currents)
    if not pins[0] <= pin <= pins[-1]:
        raise MeasurementError(f"the pin voltage {pin:g} V lies outside the sweep")
    return _interpolate(pins, currents, pin)


def output_resistance(pins, currents, nominal_pin, span=0.05):
    """Output resistance from the slope of the current over the nominal pin voltage plus or minus a span."""
    pins, currents = _record(pins, currents)
    lower = _interpolate(pins, currents, nominal_pin - span)
    upper = _interpolate(pins, currents, nominal_pin + span)
    if lower == upper:
        raise MeasurementError("the current does not move over the span, so the resistance is unbounded")
    return 2 * span / (lower - upper)


def read_temperature_sweep(path, cold, hot, step, names=("current",)):
    """Temperatures and named records of a DC temperature sweep written by wrdata.

    Each line holds a temperature and one value for each name, as wrdata
    writes them with wr_singlescale, and the temperatures must run from cold
    to hot in the given step, ends included. Returns the temperatures and a
    dictionary of the records by name.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    temperatures, columns = [], [[] for _ in names]
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + len(names):
            raise MeasurementError(f"unexpected sweep line in {path}: {line!r}")
        try:
            temperature, *values = (float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"unexpected sweep line in {path}: {line!r}") from None
        temperatures.append(temperature)
        for column, value in zip(columns, values):
            column.append(value)
    if not temperatures:
        raise MeasurementError(f"{path} holds no sweep")

    check_temperature_grid(temperatures, cold, hot, step)
    return temperatures, {name: _finite(column, name) for name, column in zip(names, columns)}


def check_temperature_grid(temperatures, cold, hot, step):
    """Fail unless a sweep runs from cold to hot in the given step, ends included."""
    if not temperatures:
        raise MeasurementError("the sweep holds no temperature")

    # Check both ends, then every step between them
    if abs(temperatures[0] - cold) > 1e-6:
        raise MeasurementError(f"the sweep starts at {temperatures[0]:g} C, not {cold:g} C")
    if abs(temperatures[-1] - hot) > 1e-6:
        raise MeasurementError(f"the sweep ends at {temperatures[-1]:g} C, not {hot:g} C")
    expected = int(round((hot - cold) / step)) + 1
    if len(temperatures) != expected or any(
        abs(temperature - (cold + index * step)) > 1e-6 for index, temperature in enumerate(temperatures)
    ):
        raise MeasurementError(f"the sweep is not {expected} points from {cold:g} to {hot:g} C in steps of {step:g} C")


def agreement_pct(first, second):
    """Largest relative difference of two equal-length records, in percent."""
    first = _finite(first, "first record")
    second = _finite(second, "second record")
    if len(first) != len(second):
        raise MeasurementError("records differ in length")
    if any(value == 0 for value in second):
        raise MeasurementError("the second record holds a zero")
    return max(100.0 * abs(a / b - 1.0) for a, b in zip(first, second))


# Supply rejection cases, as the psrr deck prints them
# An enable set is named by its lane count: lane 0 alone, or all eight lanes
REJECTION_LANE_SETS = {1: "alone", 8: "eight"}
REJECTION_RANGES = {0: "20u", 1: "5u"}
REJECTION_CODES = {0: "c0", 31: "p31", -31: "m31"}
OP_TOLERANCE_PCT = 0.1

# Lanes 1 to 7 together must carry lanes-1 times lane 0's current, within
# half a lane, so that one lane that is on where it should be off fails
ENABLE_TOLERANCE_LANES = 0.5
CASE_LINE = re.compile(
    r"^case lanes=(?P<lanes>\S+) rng=(?P<rng>\S+) code=(?P<code>\S+) iout_op=(?P<iout_op>\S+)"
    r" iout_tran=(?P<iout_tran>\S+) iout_others=(?P<iout_others>\S+) rejection_db=(?P<rejection_db>\S+)\s*$"
)
LADDER = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)
TRANSIENT_OP = "Transient op finished successfully"


def rejection_case_name(lanes, rng, code):
    """Name of one case, such as alone_20u_p31."""
    return f"{REJECTION_LANE_SETS[lanes]}_{REJECTION_RANGES[rng]}_{REJECTION_CODES[code]}"


def rejection_lane_count(lane_set):
    """Lane count of an enable set given by name."""
    for lanes, name in REJECTION_LANE_SETS.items():
        if name == lane_set:
            return lanes
    known = ", ".join(REJECTION_LANE_SETS.values())
    raise MeasurementError(f"unknown enable set {lane_set!r}; the known sets are {known}")


@dataclass(frozen=True)
class RejectionCase:
    """One enable set, range and code of the supply rejection bench."""

    lanes: int
    rng: int
    code: int
    iout_op: float
    iout_tran: float
    iout_others: float
    rejection_db: float

    @property
    def name(self):
        return rejection_case_name(self.lanes, self.rng, self.code)

    @property
    def lane_set(self):
        return REJECTION_LANE_SETS[self.lanes]

    @property
    def op_differ_pct(self):
        """Operating point IOUT against the ramp transient's, in percent."""
        return 100.0 * abs(self.iout_op / self.iout_tran - 1.0)

    @property
    def lanes_on(self):
        """Current of lanes 1 to 7 in the ramp transient, in units of lane 0's."""
        return self.iout_others / self.iout_tran


def rejection_cases(text, lane_sets):
    """Read every case of the named enable sets from a psrr log, in the order printed.

    Each case of those sets, both ranges and codes 0, +31 and -31 must appear
    exactly once, with finite values and positive lane 0 currents, and no
    other case may appear. Lanes 1 to 7 must be on or off as the set says.
    """
    lane_sets = list(lane_sets)
    if not lane_sets:
        raise MeasurementError("no enable sets given")
    if len(set(lane_sets)) != len(lane_sets):
        raise MeasurementError(f"enable sets {', '.join(map(str, lane_sets))} name one set twice")
    counts = [rejection_lane_count(lane_set) for lane_set in lane_sets]

    # Read each case line
    cases = {}
    for line in text.splitlines():
        if not line.startswith("case"):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise MeasurementError(f"unreadable case line: {line!r}")
        try:
            lanes = int(match["lanes"])
            rng = int(match["rng"])
            code = int(match["code"])
        except ValueError:
            raise MeasurementError(f"unreadable case line: {line!r}") from None
        if lanes not in REJECTION_LANE_SETS:
            raise MeasurementError(f"unknown enable set of {lanes} lanes: {line!r}")
        if rng not in REJECTION_RANGES or code not in REJECTION_CODES:
            raise MeasurementError(f"unknown case: range {rng}, code {code}")
        name = rejection_case_name(lanes, rng, code)
        if lanes not in counts:
            raise MeasurementError(
                f"case {name} is of enable set {REJECTION_LANE_SETS[lanes]}, which this run does not expect"
            )
        if name in cases:
            raise MeasurementError(f"case {name} appears twice")
        try:
            values = _finite(
                [match[key] for key in ("iout_op", "iout_tran", "iout_others", "rejection_db")],
                f"values of case {name}",
            )
        except ValueError:
            raise MeasurementError(f"unreadable case line: {line!r}") from None
        if values[0] <= 0 or values[1] <= 0:
            raise MeasurementError(f"case {name} has a lane 0 current that is not positive")
        case = RejectionCase(lanes, rng, code, *values)

        # Check that the other lanes follow the enable set
        if abs(case.lanes_on - (lanes - 1)) > ENABLE_TOLERANCE_LANES:
            raise MeasurementError(
                f"lanes 1 to 7 of case {name} carry {case.lanes_on:.3f} times lane 0's current, "
                f"not {lanes - 1}, so the enable set did not take hold"
            )
        cases[name] = case

    # Check that no case is missing
    expected = [
        rejection_case_name(lanes, rng, code)
        for lanes in counts
        for rng in REJECTION_RANGES
        for code in REJECTION_CODES
    ]
    missing = [name for name in expected if name not in cases]
    if missing:
        raise MeasurementError(f"cases missing from the log: {', '.join(missing)}")
    return list(cases.values())


def lowest_rejection(cases):
    """The case with the least rejection."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no cases given")
    return min(cases, key=lambda case: case.rejection_db)


def transient_operating_points(text):
    """Count the operating points that an ngspice log took from a transient.

    Any sign of gmin or source stepping is an error, because it means that
    an operating point came from the Newton ladder instead.
    """
    for line in text.splitlines():
        if LADDER.search(line):
            raise MeasurementError(f"an operating point was not seeded: {line.strip()!r}")
    return sum(line.strip() == f"Note: {TRANSIENT_OP}" for line in text.splitlines())


# Rejection sweeps, as the psrr deck writes them with wrdata
SWEEP_START_HZ = 1e3
SWEEP_STOP_HZ = 100e6
SWEEP_PER_DECADE = 40

# wrdata keeps about seven digits unless numdgt is raised, and the grid's
# points lie 6% apart
GRID_TOLERANCE = 1e-5


def rejection_sweep_file(lanes, rng, code):
    """File name of one case's sweep, as the psrr deck writes it."""
    return f"rejection_lanes{lanes}_rng{rng}_code{code}.txt"


def read_rejection_sweep(path):
    """Frequencies and rejection in dB of one case's sweep.

    The sweep must hold every point of the deck's grid, 1 kHz to 100 MHz at
    40 points per decade, so that a short or truncated file fails.
    """
    frequencies, columns = read_waveforms(path, ["rejection"], scale="frequency")
    decades = math.log10(SWEEP_STOP_HZ / SWEEP_START_HZ)
    expected = int(round(SWEEP_PER_DECADE * decades)) + 1
    if len(frequencies) != expected:
        raise MeasurementError(f"{path} holds {len(frequencies)} points, not {expected}")
    for index, frequency in enumerate(frequencies):
        wanted = SWEEP_START_HZ * 10 ** (index / SWEEP_PER_DECADE)
        if abs(frequency / wanted - 1) > GRID_TOLERANCE:
            raise MeasurementError(f"{path} point {index} lies at {frequency:g} Hz, not {wanted:g} Hz")
    return frequencies, columns["rejection"]


def rejection_at(frequencies, rejection, frequency):
    """Rejection at one point of a sweep's grid; a frequency off the grid fails."""
    frequencies, rejection = _record(frequencies, rejection)
    for point, value in zip(frequencies, rejection):
        if abs(point / frequency - 1) <= GRID_TOLERANCE:
            return value
    raise MeasurementError(f"the sweep has no point at {frequency:g} Hz")


def band_minimum(frequencies, rejection, low, high):
    """Lowest rejection on a sweep's points from low to high, ends included.

    Returns the frequency and the rejection there. Both ends must be points
    of the sweep, so that the band is covered to its edges.
    """
    frequencies, rejection = _record(frequencies, rejection)
    if not low < high:
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is empty")
    rejection_at(frequencies, rejection, low)
    rejection_at(frequencies, rejection, high)
    inside = [
        (value, point)
        for point, value in zip(frequencies, rejection)
        if low * (1 - GRID_TOLERANCE) <= point <= high * (1 + GRID_TOLERANCE)
    ]
    value, point = min(inside)
    return point, value
