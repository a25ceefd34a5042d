# Ossira trim procedure

import math
import numbers
import re
import sys
from dataclasses import dataclass

TARGET = 20e-6
STEP_LIMIT = 31
SIGN_BIT = 5

# Take scale letters in lower case only, because M is milli in SPICE and mega in SI
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
QUANTITY = re.compile(rf"({NUMBER})\s*(.*)")
UNIT = re.compile(r"([munp]?)A?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)\b.*", re.IGNORECASE)

USAGE = "usage: python3 -m ossira.trim CURRENT  (for example 21.3u, 21.3e-6 or '21.3 uA')"


class TrimError(ValueError):
    """A current that cannot be given a trim code."""


class InvalidCurrentError(TrimError):
    """Input that is not a usable current."""


class OutOfSpanError(TrimError):
    """A part whose untrimmed current lies outside the trim span."""


@dataclass(frozen=True)
class TrimResult:
    current: float
    steps: float
    sign: int
    magnitude: int
    code: str
    code_int: int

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

    The current is a float in amperes or a string for parse_current. The
    unrounded step count is k = 100 * (20 uA / I - 1), where one step is 1% of
    the untrimmed current and a positive k means the current must be raised.
    A part is rejected when k lies outside -31 to +31 (the limits themselves
    are accepted), which is 15.267 to 28.986 uA.

    k is rounded to the nearest integer, and a half is rounded away from zero
    (2.5 gives 3 and -2.5 gives -3). TRIM[5] = 0 raises IOUT by TRIM[4:0]
    percent and TRIM[5] = 1 lowers it, so a positive k gives sign 0 and a
    negative k gives sign 1. A magnitude of 0 always gives code 000000.
    """
    amperes = parse_current(current)
    steps = steps_needed(amperes)

    # Reject on the unrounded count
    if not -STEP_LIMIT <= steps <= STEP_LIMIT:
        low = TARGET / (1 + STEP_LIMIT / 100)
        high = TARGET / (1 - STEP_LIMIT / 100)
        raise OutOfSpanError(
            f"part outside the trim span: {amperes * 1e6:g} uA needs {steps:+.2f} steps,"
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
    )


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(arguments) != 1:
        print(f"error: expected one current, got {len(arguments)} arguments", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2

    try:
        result = trim_code(arguments[0])
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"current = {result.current:.6g}")
    print(f"steps = {result.steps:.4f}")
    print(f"code = {result.code}")
    print(f"code_int = {result.code_int}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
