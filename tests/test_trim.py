# Trim procedure tests

import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Put the checkout on the path, because pytest adds only the tests folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ossira.trim import (  # noqa: E402
    InvalidCurrentError,
    OutOfSpanError,
    StrayLaneError,
    TrimResult,
    nearest_step,
    parse_current,
    trim_code,
)

STEP_TOLERANCE = 5e-5
DISTANCE_TOLERANCE = 5e-5
FIGURE_NAMES = {"current", "steps", "code", "code_int"}
REFUSALS = {"invalid": InvalidCurrentError, "stray": StrayLaneError, "span": OutOfSpanError}


def read_cases(name):
    lines = [
        line
        for line in (CASES / name).read_text().splitlines()
        if line.strip() and not line.startswith("#")
    ]
    rows = list(csv.DictReader(lines))

    # Fail on an empty or malformed file rather than collect nothing
    if not rows:
        raise RuntimeError(f"{name} holds no cases")
    if len(rows) != len(lines) - 1:
        raise RuntimeError(f"{name}: {len(rows)} rows read from {len(lines) - 1} lines")
    for row in rows:
        if None in row or None in row.values():
            raise RuntimeError(f"{name}: wrong column count in {row}")
    return rows


def case_value(kind, text):
    if kind == "str":
        return text
    if kind == "float":
        return float(text)
    if kind == "none":
        return None
    if kind == "bool":
        return text == "True"
    raise RuntimeError(f"unknown case type {kind!r}")


def by_case(rows):
    return [pytest.param(row, id=row["case"]) for row in rows]


def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ossira.trim", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def read_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unparsable line {line!r}"
        figures[name] = value
    return figures


CODES = read_cases("trim_codes.csv")
REJECTS = read_cases("trim_rejects.csv")
SPELLINGS = read_cases("trim_spellings.csv")
GARBLED = read_cases("garbled_inputs.csv")
ROUNDING = read_cases("trim_rounding.csv")
LANE_SETS = read_cases("trim_lane_sets.csv")
LANE_REFUSALS = read_cases("trim_lane_refusals.csv")


def lane_entries(row):
    return row["lanes"].split(";")


# Accepted parts

@pytest.mark.parametrize("row", by_case(CODES))
def test_code(row):
    result = trim_code(row["current"])

    assert isinstance(result, TrimResult)
    assert abs(result.steps - float(row["steps"])) <= STEP_TOLERANCE
    assert result.code == row["code"]
    assert result.code_int == int(row["code_int"])


@pytest.mark.parametrize("row", by_case(CODES))
def test_code_fields_agree(row):
    result = trim_code(row["current"])

    # Check every view of the code against the others
    assert result.code_int == int(result.code, 2)
    assert "".join(str(result.bit(index)) for index in range(5, -1, -1)) == result.code
    assert result.sign == result.bit(5)
    assert result.magnitude == result.code_int & 0b11111
    if result.magnitude == 0:
        assert result.code == "000000"
    else:
        assert result.sign == (1 if result.steps < 0 else 0)


@pytest.mark.parametrize("row", by_case(CODES))
def test_code_command(row):
    completed = run_command(row["current"])

    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    figures = read_figures(completed.stdout)
    assert set(figures) == FIGURE_NAMES
    assert math.isclose(float(figures["current"]), parse_current(row["current"]), rel_tol=1e-6)
    assert abs(float(figures["steps"]) - float(row["steps"])) <= STEP_TOLERANCE
    assert figures["code"] == row["code"]
    assert int(figures["code_int"]) == int(row["code_int"])


# Step boundaries

def test_boundaries_split():
    currents = {row["current"]: trim_code(row["current"]).code_int for row in CODES}

    # Confirm each pair straddles its half step
    assert currents["19.52u"] != currents["19.51u"]
    assert currents["20.51u"] != currents["20.52u"]


@pytest.mark.parametrize("row", ROUNDING, ids=[row["steps"] for row in ROUNDING])
def test_nearest_step(row):
    assert nearest_step(float(row["steps"])) == int(row["nearest"])


# Span edges

@pytest.mark.parametrize("row", by_case(REJECTS))
def test_reject(row):
    with pytest.raises(OutOfSpanError) as caught:
        trim_code(row["current"])

    assert isinstance(caught.value, ValueError)
    assert "outside the trim span" in str(caught.value)
    assert f"{row['steps']} steps" in str(caught.value)


@pytest.mark.parametrize("row", by_case(REJECTS))
def test_reject_command(row):
    completed = run_command(row["current"])

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "outside the trim span" in completed.stderr
    assert f"{row['steps']} steps" in completed.stderr


# Equal spellings

@pytest.mark.parametrize("row", by_case(SPELLINGS))
def test_spelling(row):
    value = case_value(row["type"], row["current"])

    assert math.isclose(parse_current(value), 21.3e-6, rel_tol=1e-12)
    assert trim_code(value).code == "100110"


@pytest.mark.parametrize("row", by_case([row for row in SPELLINGS if row["type"] == "str"]))
def test_spelling_command(row):
    completed = run_command(row["current"])

    assert completed.returncode == 0, completed.stderr
    figures = read_figures(completed.stdout)
    assert math.isclose(float(figures["current"]), 21.3e-6, rel_tol=1e-6)
    assert figures["code"] == "100110"
    assert figures["code_int"] == "38"


# Garbled input

@pytest.mark.parametrize("row", by_case(GARBLED))
def test_garbled(row):
    value = case_value(row["type"], row["input"])

    with pytest.raises(InvalidCurrentError) as caught:
        trim_code(value)

    assert isinstance(caught.value, ValueError)
    assert row["message"] in str(caught.value)


@pytest.mark.parametrize("row", by_case([row for row in GARBLED if row["type"] == "str"]))
def test_garbled_command(row):
    completed = run_command(row["input"])

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert row["message"] in completed.stderr


def test_argument_count():
    completed = run_command()

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "expected one current" in completed.stderr


# Sets of lanes trimmed on their mean

@pytest.mark.parametrize("row", by_case(LANE_SETS))
def test_lane_set(row):
    result = trim_code(lane_entries(row))
    distances = [float(value) for value in row["from_mean_pct"].split(";")]

    assert abs(result.steps - float(row["steps"])) <= STEP_TOLERANCE
    assert result.code == row["code"]
    assert result.code_int == int(row["code_int"])
    assert len(result.lanes) == len(distances)
    assert result.current == pytest.approx(sum(result.lanes) / len(result.lanes), rel=1e-12)
    for found, expected in zip(result.from_mean_pct, distances):
        assert abs(found - expected) <= DISTANCE_TOLERANCE
    assert abs(sum(result.from_mean_pct)) <= 1e-9


@pytest.mark.parametrize("row", by_case(LANE_SETS))
def test_lane_set_command(row):
    completed = run_command(*lane_entries(row))

    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    figures = read_figures(completed.stdout)
    count = len(lane_entries(row))
    distances = [float(value) for value in row["from_mean_pct"].split(";")]
    assert set(figures) == FIGURE_NAMES | {"lanes"} | {f"lane{lane}_from_mean_pct" for lane in range(count)}
    assert int(figures["lanes"]) == count
    assert abs(float(figures["steps"]) - float(row["steps"])) <= STEP_TOLERANCE
    assert figures["code"] == row["code"]
    assert int(figures["code_int"]) == int(row["code_int"])
    for lane, expected in enumerate(distances):
        assert abs(float(figures[f"lane{lane}_from_mean_pct"]) - expected) <= DISTANCE_TOLERANCE


def test_mean_decides_at_half_step():
    sets = {row["case"]: lane_entries(row) for row in LANE_SETS}

    # Confirm that lane 0 alone would land on the other side of each half step
    for name in ("mean_below_half_step", "mean_above_half_step",
                 "mean_lower_below_half_step", "mean_lower_above_half_step"):
        lanes = sets[name]
        assert trim_code(lanes).code_int != trim_code(lanes[0]).code_int, name


@pytest.mark.parametrize("row", by_case(CODES))
def test_one_lane_as_one_current(row):
    alone = trim_code(row["current"])
    listed = trim_code([row["current"]])

    assert listed.code == alone.code
    assert listed.steps == alone.steps
    assert listed.current == alone.current
    assert alone.lanes == (alone.current,)
    assert alone.from_mean_pct == (0.0,)


# Sets that are refused

@pytest.mark.parametrize("row", by_case(LANE_REFUSALS))
def test_lane_refusal(row):
    with pytest.raises(REFUSALS[row["error"]]) as caught:
        trim_code(lane_entries(row))

    assert row["message"] in str(caught.value)


@pytest.mark.parametrize("row", by_case(LANE_REFUSALS))
def test_lane_refusal_command(row):
    completed = run_command(*lane_entries(row))

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert row["message"] in completed.stderr


@pytest.mark.parametrize("entries", [[], ()], ids=["list", "tuple"])
def test_empty_set(entries):
    with pytest.raises(InvalidCurrentError) as caught:
        trim_code(entries)

    assert "no lane current given" in str(caught.value)


@pytest.mark.parametrize("case", ["open_lane_first", "mistyped_scale_last", "low_range_first"])
def test_stray_lane_mean_inside_span(case):
    lanes = next(lane_entries(row) for row in LANE_REFUSALS if row["case"] == case)
    mean = sum(parse_current(lane) for lane in lanes) / len(lanes)

    # Show that the mean alone would be given a code
    assert trim_code(mean).magnitude > 0
    with pytest.raises(StrayLaneError):
        trim_code(lanes)
