# Ossira trim procedure

import math
import numbers
import re
import statistics
import sys
from dataclasses import dataclass

TARGET = 20e-6
STEP_LIMIT = 31
SIGN_BIT = 5
LANE_LIMIT = 8
MEDIAN_LIMIT_PCT = 1.0

# Take scale letters in lower case only, because M is milli in SPICE and mega in SI
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
QUANTITY = re.compile(rf"({NUMBER})\s*(.*)")
UNIT = re.compile(r"([munp]?)A?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)\b.*", re.IGNORECASE)

USAGE = (
    "usage: python3 -m ossira.trim CURRENT [CURRENT ...]\n"
    "  one current, or up to eight lane currents in pin order, each for example 21.3u, 21.3e-6 or '21.3 uA'"
)


class TrimError(ValueError):
    """A current that cannot be given a trim code."""


class InvalidCurrentError(TrimError):
    """Input that is not a usable current."""


class OutOfSpanError(TrimError):
    """A part whose untrimmed current lies outside the trim span."""


class StrayLaneError(InvalidCurrentError):
    """A lane current too far from the others to be trimmed on their mean."""


@dataclass(frozen=True)
class TrimResult:
    current: float
    steps: float
    sign: int
    magnitude: int
    code: str
    code_int: int
    lanes: tuple
    from_mean_pct: tuple

    def bit(self, index):
        """Level of TRIM[index], 0 or 1."""
        return (self.code_int >> index) & 1


def parse_current(value):
    """Return a current in amperes from a number or a string such as '21.3 uA'.

    Strings take a SPICE scale suffix (m, u, n, p) with an optional unit A,
    the unit A alone, or no unit for amperes.
    """
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, str)):
        raise InvalidCurrentError(
            f"expected a current in amperes or a string such as 21.3u, got {type(value).__name__}"
        )

    if isinstance(value, str):
        amperes = _parse_text(value)
    else:
        amperes = float(value)

    # Check the value itself
    if math.isnan(amperes):
        raise InvalidCurrentError("current is NaN")
    if math.isinf(amperes):
        raise InvalidCurrentError("current is infinite")
    if amperes == 0:
        raise InvalidCurrentError("current is zero")
    if amperes < 0:
        raise InvalidCurrentError(f"current is negative ({amperes:g} A)")
    return amperes


def _parse_text(value):
    text = value.strip()
    if not text:
        raise InvalidCurrentError("empty input, expected a current such as 21.3u")

    # Name NaN and infinity before the number match turns them into text
    special = NOT_FINITE.fullmatch(text)
    if special:
        word = special.group(1).lower()
        raise InvalidCurrentError("current is NaN" if word == "nan" else "current is infinite")

    quantity = QUANTITY.fullmatch(text)
    if not quantity:
        raise InvalidCurrentError(f"{value!r} is not a current, expected a number such as 21.3u")

    # Split number and unit
    number, unit = quantity.groups()
    unit_match = UNIT.fullmatch(unit)
    if not unit_match:
        if unit.isalpha():
            raise InvalidCurrentError(
                f"unknown unit {unit!r} in {value!r},"
                " expected A or a scale m, u, n or p with an optional A"
            )
        raise InvalidCurrentError(f"{value!r} is not a current, expected a number such as 21.3u")
    return float(number) * SCALES[unit_match.group(1)]


def readable(amperes):
    """A current in uA, or in nA below 1 uA."""
    if amperes < 1e-6:
        return f"{amperes * 1e9:.6g} nA"
    return f"{amperes * 1e6:.6g} uA"


def lane_currents(entries):
    """Return the currents of a set of one to eight lanes, in the order given.

    Each entry is read by parse_current, and an error names its lane, counted
    from 0 in the order given. A set is refused when any lane lies more than
    1% from the median of the set, because its mean would then carry a
    disabled or open lane, a mistyped scale or a lane read in the 5 uA range.
    """
    if not entries:
        raise InvalidCurrentError("no lane current given, expected one current or up to eight lane currents")
    if len(entries) > LANE_LIMIT:
        raise InvalidCurrentError(
            f"{len(entries)} lane currents given, expected one current or up to {LANE_LIMIT}"
        )

    # Parse each lane
    currents = []
    for lane, entry in enumerate(entries):
        try:
            currents.append(parse_current(entry))
        except InvalidCurrentError as error:
            raise InvalidCurrentError(f"lane {lane}: {error}") from None

    # Refuse lanes away from the median
    median = statistics.median(currents)
    strays = [
        f"lane {lane} reads {readable(current)} ({100 * (current / median - 1):+.2f}%)"
        for lane, current in enumerate(currents)
        if abs(current - median) > MEDIAN_LIMIT_PCT / 100 * median
    ]
    if strays:
        raise StrayLaneError(
            f"{', '.join(strays)}, more than {MEDIAN_LIMIT_PCT:g}% from the median of the set"
            f" ({readable(median)})"
        )
    return tuple(currents)


def nearest_step(steps):
    """Round a step count to the nearest integer, halves away from zero."""
    # Built-in round() sends halves to the even integer, so round by hand
    magnitude = math.floor(abs(steps) + 0.5)
    return magnitude if steps >= 0 else -magnitude


def steps_needed(amperes):
    """Unrounded step count k = 100 * (20 uA / I - 1) for a current in amperes."""
    return 100 * (TARGET / amperes - 1)


def trim_code(current):
    """Return the trim code for an untrimmed 20 uA-range current at 27 C and 3.3 V.

    The current is a float in amperes or a string for parse_current, or a
    list or tuple of up to eight lane currents for lane_currents, whose mean
    is then trimmed. The unrounded step count is k = 100 * (20 uA / I - 1),
    where one step is 1% of the untrimmed current and a positive k means the
    current must be raised. A part is rejected when k lies outside -31 to +31
    (the limits themselves are accepted), which is 15.267 to 28.986 uA.

    k is rounded to the nearest integer, and a half is rounded away from zero
    (2.5 gives 3 and -2.5 gives -3). TRIM[5] = 0 raises IOUT by TRIM[4:0]
    percent and TRIM[5] = 1 lowers it, so a positive k gives sign 0 and a
    negative k gives sign 1. A magnitude of 0 always gives code 000000.
    """
    if isinstance(current, (list, tuple)):
        lanes = lane_currents(current)
        amperes = math.fsum(lanes) / len(lanes)
        subject = f"the mean of {len(lanes)} lanes, {amperes * 1e6:g} uA,"
    else:
        amperes = parse_current(current)
        lanes = (amperes,)
        subject = f"{amperes * 1e6:g} uA"
    steps = steps_needed(amperes)

    # Reject on the unrounded count
    if not -STEP_LIMIT <= steps <= STEP_LIMIT:
        low = TARGET / (1 + STEP_LIMIT / 100)
        high = TARGET / (1 - STEP_LIMIT / 100)
        raise OutOfSpanError(
            f"part outside the trim span: {subject} needs {steps:+.2f} steps,"
            f" the span is -{STEP_LIMIT} to +{STEP_LIMIT} ({low * 1e6:.3f} to {high * 1e6:.3f} uA)"
        )

    # Build the sign-magnitude code
    rounded = nearest_step(steps)
    magnitude = abs(rounded)
    sign = 1 if rounded < 0 else 0
    code_int = (sign << SIGN_BIT) | magnitude
    return TrimResult(
        current=amperes,
        steps=steps,
        sign=sign,
        magnitude=magnitude,
        code=format(code_int, "06b"),
        code_int=code_int,
        lanes=lanes,
        from_mean_pct=tuple(100 * (lane / amperes - 1) for lane in lanes),
    )


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if not arguments:
        print("error: expected one current or up to eight lane currents, got none", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2

    # Trim one current as it stands, or the mean of a set of lanes
    try:
        result = trim_code(arguments[0] if len(arguments) == 1 else arguments)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if len(arguments) > 1:
        print(f"lanes = {len(result.lanes)}")
    print(f"current = {result.current:.6g}")
    print(f"steps = {result.steps:.4f}")
    print(f"code = {result.code}")
    print(f"code_int = {result.code_int}")
    if len(arguments) > 1:
        for lane, distance in enumerate(result.from_mean_pct):
            print(f"lane{lane}_from_mean_pct = {distance:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
