# Figures taken from simulated currents

import math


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
