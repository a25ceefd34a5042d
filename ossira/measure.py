# Figures taken from simulated currents

import math
import re
from dataclasses import dataclass


class MeasurementError(ValueError):
    """A figure that cannot be taken from the data given."""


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


def settle_time(times, values, final, tolerance=0.01, start=0.0):
    """Time after start from which values stay within tolerance of final.

    Returns zero where the values never leave the band after start.
    """
    times = _finite(times, "times")
    values = _finite(values, "values")
    final = _finite([final], "final values")[0]
    if len(times) != len(values):
        raise MeasurementError("times and values differ in length")
    if final == 0:
        raise MeasurementError("the final value is zero")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times must not fall")
    if times[-1] < start:
        raise MeasurementError("the record ends before the start time")
    last_outside = None
    for time, value in zip(times, values):
        if abs(value / final - 1.0) > tolerance:
            last_outside = time
    if last_outside is None or last_outside <= start:
        return 0.0
    return last_outside - start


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
REJECTION_RANGES = {0: "20u", 1: "5u"}
REJECTION_CODES = {0: "c0", 31: "p31", -31: "m31"}
OP_TOLERANCE_PCT = 0.1
CASE_LINE = re.compile(
    r"^case rng=(?P<rng>\S+) code=(?P<code>\S+) iout_op=(?P<iout_op>\S+)"
    r" iout_tran=(?P<iout_tran>\S+) rejection_db=(?P<rejection_db>\S+)\s*$"
)
LADDER = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)
TRANSIENT_OP = "Transient op finished successfully"


@dataclass(frozen=True)
class RejectionCase:
    """One range and code of the supply rejection bench."""

    name: str
    iout_op: float
    iout_tran: float
    rejection_db: float

    @property
    def op_differ_pct(self):
        """Operating point IOUT against the ramp transient's, in percent."""
        return 100.0 * abs(self.iout_op / self.iout_tran - 1.0)


def rejection_cases(text):
    """Read every range and code case from a psrr log, in the order printed.

    Each of the six cases must appear exactly once, with finite values and
    positive currents.
    """
    cases = {}
    for line in text.splitlines():
        if not line.startswith("case"):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise MeasurementError(f"unreadable case line: {line!r}")
        try:
            rng = int(match["rng"])
            code = int(match["code"])
        except ValueError:
            raise MeasurementError(f"unreadable case line: {line!r}") from None
        if rng not in REJECTION_RANGES or code not in REJECTION_CODES:
            raise MeasurementError(f"unknown case: range {rng}, code {code}")
        name = f"{REJECTION_RANGES[rng]}_{REJECTION_CODES[code]}"
        if name in cases:
            raise MeasurementError(f"case {name} appears twice")
        try:
            values = _finite(
                [match["iout_op"], match["iout_tran"], match["rejection_db"]],
                f"values of case {name}",
            )
        except ValueError:
            raise MeasurementError(f"unreadable case line: {line!r}") from None
        if values[0] <= 0 or values[1] <= 0:
            raise MeasurementError(f"case {name} has a current that is not positive")
        cases[name] = RejectionCase(name, *values)
    expected = {
        f"{rng_name}_{code_name}"
        for rng_name in REJECTION_RANGES.values()
        for code_name in REJECTION_CODES.values()
    }
    missing = sorted(expected - set(cases))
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
