# Supply rejection cases and the psrr bench

import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

# Make the checkout importable when pytest runs from elsewhere
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.measure import (  # noqa: E402
    REJECTION_CODES,
    REJECTION_LANE_SETS,
    REJECTION_RANGES,
    MeasurementError,
    RejectionCase,
    band_minimum,
    lowest_rejection,
    read_rejection_sweep,
    read_waveforms,
    rejection_at,
    rejection_case_name,
    rejection_cases,
    rejection_sweep_file,
    transient_operating_points,
)
from test_posts import figures_of, run_post  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "rejection_stand_in.sp"
BENCH = ROOT / "benches" / "rejection.inc"
SWEEP = ROOT / "tests" / "cases" / "rejection_sweep.txt"
BOTH_SETS = ["alone", "eight"]
CASES = [(lanes, rng, code) for lanes in (1, 8) for rng in (0, 1) for code in (0, 31, -31)]
OPERATING_POINTS_PER_CASE = 2


def case_line(lanes, rng, code, current, rejection, others=None):
    """A case line as the rejection deck prints it, lanes 1 to 7 following the set."""
    others = current * (lanes - 1) if others is None else others
    return (
        f"case lanes={lanes} rng={rng} code={code} iout_op={current:.5E} iout_tran={current:.5E}"
        f" iout_others={others:.5E} rejection_db={rejection}"
    )


# Twelve cases with unequal rejection, lowest in alone_20u_p31, and lowest
# with all eight lanes in eight_20u_m31
REJECTION = [37.0, 36.9, 38.2, 41.3, 41.6, 40.1, 46.9, 46.4, 45.8, 51.1, 51.3, 49.2]
CURRENTS = {
    (0, 0): 1.946e-5, (0, 31): 2.549e-5, (0, -31): 1.343e-5,
    (1, 0): 4.865e-6, (1, 31): 6.374e-6, (1, -31): 3.357e-6,
}
LINES = [
    case_line(lanes, rng, code, CURRENTS[rng, code], rejection)
    for (lanes, rng, code), rejection in zip(CASES, REJECTION)
]


def log_of(lines):
    return "Note: some ngspice chatter\n" + "\n".join(lines) + "\nNote: done\n"


def test_cases_are_named_by_set_range_and_code():
    cases = rejection_cases(log_of(LINES), BOTH_SETS)
    names = [case.name for case in cases]
    print(f"read {len(cases)} cases: {', '.join(names)}")
    assert names == [
        "alone_20u_c0", "alone_20u_p31", "alone_20u_m31", "alone_5u_c0", "alone_5u_p31", "alone_5u_m31",
        "eight_20u_c0", "eight_20u_p31", "eight_20u_m31", "eight_5u_c0", "eight_5u_p31", "eight_5u_m31",
    ]
    assert cases[1].rejection_db == pytest.approx(36.9)
    assert cases[1].lane_set == "alone"
    assert cases[10].iout_op == pytest.approx(6.374e-6)
    assert cases[10].lanes_on == pytest.approx(7.0)
    assert cases[4].lanes_on == 0


def test_one_set_is_read_alone():
    cases = rejection_cases(log_of(LINES[6:]), ["eight"])
    assert [case.name for case in cases][:2] == ["eight_20u_c0", "eight_20u_p31"]
    assert lowest_rejection(cases).name == "eight_20u_m31"


def test_lowest_case_in_either_order():
    forward = lowest_rejection(rejection_cases(log_of(LINES), BOTH_SETS))
    backward = lowest_rejection(rejection_cases(log_of(LINES[::-1]), BOTH_SETS))
    assert forward.name == backward.name == "alone_20u_p31"
    assert forward.rejection_db == pytest.approx(36.9)


@pytest.mark.parametrize("low_set", [1, 8])
def test_lowest_across_enable_sets_in_both_orders(low_set):
    # Equal cases but one, which lies in either set and either place
    high_set = 9 - low_set
    lines = [case_line(lanes, rng, code, 2e-5, 45.0) for lanes, rng, code in CASES]
    lines[CASES.index((low_set, 1, -31))] = case_line(low_set, 1, -31, 2e-5, 44.5)
    lines[CASES.index((high_set, 0, 31))] = case_line(high_set, 0, 31, 2e-5, 47.0)
    for order in (lines, lines[::-1]):
        lowest = lowest_rejection(rejection_cases(log_of(order), BOTH_SETS))
        print(f"lowest with the low case in set {REJECTION_LANE_SETS[low_set]}: {lowest.name}")
        assert lowest.name == rejection_case_name(low_set, 1, -31)
        assert lowest.rejection_db == pytest.approx(44.5)


def test_lowest_of_two_unequal_cases_in_both_orders():
    low = RejectionCase(1, 1, 0, 5e-6, 5e-6, 0.0, 41.0)
    high = RejectionCase(8, 0, 0, 2e-5, 2e-5, 1.4e-4, 47.0)
    assert lowest_rejection([low, high]) is low
    assert lowest_rejection([high, low]) is low


def test_operating_point_difference():
    case = RejectionCase(8, 0, 0, 20.02e-6, 20e-6, 1.4e-4, 45.0)
    assert case.op_differ_pct == pytest.approx(0.1)
    case = RejectionCase(8, 0, 0, 19.98e-6, 20e-6, 1.4e-4, 45.0)
    assert case.op_differ_pct == pytest.approx(0.1)


@pytest.mark.parametrize("dropped", range(len(LINES)))
def test_missing_case_fails(dropped):
    lines = LINES[:dropped] + LINES[dropped + 1:]
    with pytest.raises(MeasurementError, match="missing"):
        rejection_cases(log_of(lines), BOTH_SETS)


def test_missing_set_fails():
    with pytest.raises(MeasurementError, match="missing"):
        rejection_cases(log_of(LINES[6:]), BOTH_SETS)


@pytest.mark.parametrize(
    "line",
    [
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran= iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=nan",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=4x.7",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=l rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-3l iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-30 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=2 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-31 iout_op=-1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=0 iout_others=0 rejection_db=48.7",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=inf rejection_db=48.7",
        "case lanes=1 rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 iout_others=0 rejection_db=48.7 extra",
    ],
)
def test_garbled_case_fails(line):
    lines = LINES[:2] + [line] + LINES[3:]
    with pytest.raises(MeasurementError):
        rejection_cases(log_of(lines), BOTH_SETS)


@pytest.mark.parametrize("lanes", [0, 2, 4, 7, 9])
def test_unknown_enable_set_fails(lanes):
    line = case_line(lanes, 0, -31, 1.343e-5, 48.7, others=0.0)
    with pytest.raises(MeasurementError, match="unknown enable set"):
        rejection_cases(log_of(LINES + [line]), BOTH_SETS)


def test_unexpected_enable_set_fails():
    # A run of both sets read as a run of all eight lanes alone
    with pytest.raises(MeasurementError, match="does not expect"):
        rejection_cases(log_of(LINES), ["eight"])


@pytest.mark.parametrize("lane_sets", [[], ["eight", "eight"], ["three"], ["alone", "all"], [8]])
def test_unknown_or_repeated_set_names_fail(lane_sets):
    with pytest.raises(MeasurementError):
        rejection_cases(log_of(LINES), lane_sets)


@pytest.mark.parametrize(
    "lanes, others_in_lanes",
    [(1, 1.0), (1, 7.0), (1, -1.0), (8, 6.0), (8, 0.0), (8, 8.0)],
)
def test_lanes_off_the_enable_set_fail(lanes, others_in_lanes):
    current = CURRENTS[0, 31]
    index = CASES.index((lanes, 0, 31))
    lines = list(LINES)
    lines[index] = case_line(lanes, 0, 31, current, 45.0, others=others_in_lanes * current)
    with pytest.raises(MeasurementError, match="enable set did not take hold"):
        rejection_cases(log_of(lines), BOTH_SETS)


@pytest.mark.parametrize("lanes, others_in_lanes", [(1, 0.4), (1, -0.4), (8, 6.6), (8, 7.4)])
def test_lanes_within_half_a_lane_pass(lanes, others_in_lanes):
    current = CURRENTS[0, 31]
    index = CASES.index((lanes, 0, 31))
    lines = list(LINES)
    lines[index] = case_line(lanes, 0, 31, current, 45.0, others=others_in_lanes * current)
    cases = rejection_cases(log_of(lines), BOTH_SETS)
    assert cases[index].lanes_on == pytest.approx(others_in_lanes, rel=1e-4)


def test_repeated_case_fails():
    with pytest.raises(MeasurementError, match="twice"):
        rejection_cases(log_of(LINES + LINES[7:8]), BOTH_SETS)


def test_no_cases_fail():
    with pytest.raises(MeasurementError):
        lowest_rejection([])
    with pytest.raises(MeasurementError):
        rejection_cases("", BOTH_SETS)


def test_transient_operating_points_are_counted():
    text = "Note: Transient op started\nNote: Transient op finished successfully\n" * 3
    assert transient_operating_points(text) == 3


@pytest.mark.parametrize(
    "line", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping"]
)
def test_newton_ladder_fails(line):
    text = f"Note: Transient op finished successfully\n{line}\n"
    with pytest.raises(MeasurementError):
        transient_operating_points(text)


def test_sweep_files_carry_the_enable_set():
    assert rejection_sweep_file(1, 0, 31) == "rejection_lanes1_rng0_code31.txt"
    assert rejection_sweep_file(8, 1, -31) == "rejection_lanes8_rng1_code-31.txt"


# The rejection deck on the stand-in

def stand_in(lanes, rng, code, frequency=1e6):
    """Lane current and rejection of the stand-in deck for one case."""
    sign = 1 if code < 0 else 0
    low = 1 if code != 0 else 0
    vdd, vccd, top, pin = 3.3, 1.8, 99e3, 1e6
    r2 = 1e3 * (1 + rng)
    c1 = 159e-12 * (1 + 2 * sign + low) * lanes / 8

    # DC: IOUT and lane are one node through VLANE
    levels = [vccd * rng, vccd * sign] + [vccd * low] * 5
    node = (vdd / top + sum(levels) / pin) / (1 / top + 1 / r2 + len(levels) / pin)
    current = (vdd - node) / top

    # AC: the pin resistors sit in parallel with R2
    omega = 2 * math.pi * frequency
    load = 1 / (1 / r2 + len(levels) / pin + 1j * omega * c1)
    rejection = -20 * math.log10(abs(load / (top + load)))
    return current, rejection


def control_sections(path):
    return re.findall(r"^\.control$.*?^\.endc$", path.read_text(), re.MULTILINE | re.DOTALL)


@pytest.fixture(scope="module", params=["psrr", "stage"])
def stand_in_run(request, tmp_path_factory):
    """Run a rejection deck's control sections on the stand-in deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck_path = ROOT / "benches" / f"{request.param}.sp"
    folder = tmp_path_factory.mktemp(request.param)
    controls = control_sections(deck_path) + control_sections(BENCH)
    assert len(controls) == 2, f"{deck_path.name} and {BENCH.name} hold {len(controls)} control sections"
    deck = folder / "run.sp"
    deck.write_text(STAND_IN.read_text() + "\n" + "\n".join(controls) + "\n.end\n")
    print(f"running the control sections of {deck_path.name} on {STAND_IN.name}")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=300,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    lane_sets = BOTH_SETS if request.param == "psrr" else ["eight"]
    return folder, lane_sets


def stand_in_cases(lane_sets):
    counts = [lanes for lanes, name in REJECTION_LANE_SETS.items() if name in lane_sets]
    return [(lanes, rng, code) for lanes in counts for rng in REJECTION_RANGES for code in REJECTION_CODES]


def test_bench_measures_a_known_attenuation(stand_in_run):
    folder, lane_sets = stand_in_run
    cases = {case.name: case for case in rejection_cases((folder / "run.log").read_text(), lane_sets)}
    assert len(cases) == 6 * len(lane_sets)
    for lanes, rng, code in stand_in_cases(lane_sets):
        case = cases[rejection_case_name(lanes, rng, code)]
        print(f"case {case.name}: {case.rejection_db:.4f} dB")
        current, rejection = stand_in(lanes, rng, code)
        assert case.rejection_db == pytest.approx(rejection, abs=0.01)
        assert case.iout_op == pytest.approx(current, rel=1e-4)
        assert case.op_differ_pct < 0.01
        assert case.lanes_on == pytest.approx(lanes - 1, abs=1e-4)


def test_bench_writes_each_sweep(stand_in_run):
    folder, lane_sets = stand_in_run
    cases = {case.name: case for case in rejection_cases((folder / "run.log").read_text(), lane_sets)}
    written = sorted(path.name for path in folder.glob("rejection_*.txt"))
    assert written == sorted(rejection_sweep_file(*case) for case in stand_in_cases(lane_sets))
    for lanes, rng, code in stand_in_cases(lane_sets):
        path = folder / rejection_sweep_file(lanes, rng, code)
        frequencies, columns = read_waveforms(path, ["rejection"], scale="frequency")
        print(f"{path.name}: {len(frequencies)} points")
        assert frequencies[0] == pytest.approx(1e3)
        assert frequencies[-1] == pytest.approx(1e8)
        assert len(frequencies) == 201
        for frequency, rejection in zip(frequencies, columns["rejection"]):
            assert rejection == pytest.approx(stand_in(lanes, rng, code, frequency)[1], abs=0.01)

        # The case line takes the sweep's 1 MHz point
        assert frequencies[120] == pytest.approx(1e6, rel=1e-12)
        case = cases[rejection_case_name(lanes, rng, code)]
        assert case.rejection_db == pytest.approx(columns["rejection"][120], abs=1e-3)


def test_bench_seeds_every_operating_point(stand_in_run):
    folder, lane_sets = stand_in_run
    text = (folder / "run.log").read_text()
    assert transient_operating_points(text) == OPERATING_POINTS_PER_CASE * 6 * len(lane_sets)


def test_post_prints_the_lowest_case(stand_in_run):
    folder, lane_sets = stand_in_run
    result = run_post("psrr_post.py", folder, "--enable-sets", *lane_sets)
    figures = figures_of(result)
    cases = stand_in_cases(lane_sets)
    lowest = min(cases, key=lambda case: stand_in(*case)[1])
    print(f"lowest stand-in case {rejection_case_name(*lowest)}")
    assert figures["rejection_1mhz_db"] == pytest.approx(stand_in(*lowest)[1], abs=0.01)
    assert figures[f"rejection_{rejection_case_name(*lowest)}_db"] == pytest.approx(stand_in(*lowest)[1], abs=0.01)
    assert f"lowest rejection at 1 MHz in case {rejection_case_name(*lowest)}" in result.stdout
    for lane_set in lane_sets:
        chosen = [case for case in cases if REJECTION_LANE_SETS[case[0]] == lane_set]
        expected = min(stand_in(*case)[1] for case in chosen)
        assert figures[f"rejection_1mhz_{lane_set}_db"] == pytest.approx(expected, abs=0.01)


def test_post_prints_the_band_of_the_stand_in(stand_in_run):
    # The stand-in's rejection rises with frequency, so each band minimum is its 10 kHz point
    folder, lane_sets = stand_in_run
    figures = figures_of(run_post("psrr_post.py", folder, "--enable-sets", *lane_sets))
    cases = stand_in_cases(lane_sets)
    lowest = min(stand_in(*case, 10e3)[1] for case in cases)
    assert figures["band_min_db"] == pytest.approx(lowest, abs=0.01)
    assert figures["band_min_hz"] == pytest.approx(10e3, rel=1e-3)
    assert figures["band_min_eight_20u_m31_db"] == pytest.approx(stand_in(8, 0, -31, 10e3)[1], abs=0.01)
    for key, frequency in [("rejection_10mhz_db", 10e6), ("rejection_100mhz_db", 100e6)]:
        expected = min(stand_in(*case, frequency)[1] for case in cases)
        assert figures[key] == pytest.approx(expected, abs=0.01)


def test_post_fails_on_the_other_deck_sets(stand_in_run):
    # The psrr run read as the stage's, and the stage's read as the psrr run's
    folder, lane_sets = stand_in_run
    other = ["eight"] if lane_sets == BOTH_SETS else BOTH_SETS
    result = run_post("psrr_post.py", folder, "--enable-sets", *other)
    assert result.returncode != 0
    assert "rejection_1mhz_db" not in result.stdout


def test_post_fails_on_a_missing_log(tmp_path):
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "rejection_1mhz_db" not in result.stdout


# Rejection sweeps
# The sweep that tests/cases/rejection_sweep.py writes has dips of 37.5 dB
# at 141 kHz and 39.0 dB at 316 kHz inside the band, deeper ones at 2.0 kHz
# and 1.26 MHz outside it, and 40.0 dB at 10 MHz and 25.0 dB at 100 MHz.

TROUGH_HZ = 1e3 * 10 ** (86 / 40)
SECOND_TROUGH_HZ = 1e3 * 10 ** (100 / 40)


def sweep_text(frequencies, rejection):
    rows = [f"{frequency:.10e} {value:.10e}" for frequency, value in zip(frequencies, rejection)]
    return "frequency rejection\n" + "\n".join(rows) + "\n"


def test_sweep_is_read_on_its_grid():
    frequencies, rejection = read_rejection_sweep(SWEEP)
    assert len(frequencies) == 201
    assert frequencies[0] == pytest.approx(1e3)
    assert frequencies[-1] == pytest.approx(1e8)
    assert rejection_at(frequencies, rejection, 10e6) == pytest.approx(40.0)
    assert rejection_at(frequencies, rejection, 100e6) == pytest.approx(25.0)


def test_band_minimum_of_a_known_sweep():
    frequencies, rejection = read_rejection_sweep(SWEEP)
    frequency, value = band_minimum(frequencies, rejection, 10e3, 1e6)
    assert frequency == pytest.approx(TROUGH_HZ, rel=1e-9)
    assert value == pytest.approx(37.5, abs=1e-6)


def test_band_minimum_takes_the_deeper_trough_in_either_order():
    frequencies, rejection = read_rejection_sweep(SWEEP)
    low = frequencies.index(min(frequencies, key=lambda point: abs(point / TROUGH_HZ - 1)))
    high = frequencies.index(min(frequencies, key=lambda point: abs(point / SECOND_TROUGH_HZ - 1)))
    swapped = list(rejection)
    swapped[low], swapped[high] = rejection[high], rejection[low]
    frequency, value = band_minimum(frequencies, swapped, 10e3, 1e6)
    assert frequency == pytest.approx(SECOND_TROUGH_HZ, rel=1e-9)
    assert value == pytest.approx(37.5, abs=1e-6)


@pytest.mark.parametrize("edge", [10e3, 1e6])
def test_band_minimum_includes_both_edges(edge):
    frequencies, rejection = read_rejection_sweep(SWEEP)
    index = frequencies.index(min(frequencies, key=lambda point: abs(point / edge - 1)))
    lowered = list(rejection)
    lowered[index] = 30.0
    frequency, value = band_minimum(frequencies, lowered, 10e3, 1e6)
    assert frequency == pytest.approx(edge, rel=1e-9)
    assert value == pytest.approx(30.0)


@pytest.mark.parametrize("low, high", [(12e3, 1e6), (10e3, 1.1e6), (1e6, 10e3), (10e3, 10e3)])
def test_band_off_the_grid_or_empty_fails(low, high):
    frequencies, rejection = read_rejection_sweep(SWEEP)
    with pytest.raises(MeasurementError):
        band_minimum(frequencies, rejection, low, high)


def test_rejection_off_the_grid_fails():
    frequencies, rejection = read_rejection_sweep(SWEEP)
    with pytest.raises(MeasurementError):
        rejection_at(frequencies, rejection, 12e6)


def garble(text, how):
    lines = text.splitlines()
    if how == "header":
        lines[0] = "frequency v(iout)"
    elif how == "short":
        lines = lines[:-1]
    elif how == "long":
        lines.append("1.1e8 20.0")
    elif how == "nan":
        lines[50] = lines[50].split()[0] + " nan"
    elif how == "word":
        lines[50] = lines[50].split()[0] + " 4x.5"
    elif how == "off_grid":
        lines[50] = f"{float(lines[50].split()[0]) * 1.01:.10e} " + lines[50].split()[1]
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["header", "short", "long", "nan", "word", "off_grid", "empty"])
def test_garbled_sweep_fails(tmp_path, how):
    path = tmp_path / "sweep.txt"
    path.write_text(garble(SWEEP.read_text(), how))
    with pytest.raises(MeasurementError):
        read_rejection_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_rejection_sweep(tmp_path / "sweep.txt")


# The post script on a written run, twelve cases with unequal band minima
# Each case's sweep is the known sweep raised by its own offset, so the case
# with the smallest offset holds the lowest band minimum, at 141 kHz.

OFFSETS = [3.0, 2.0, 1.5, 4.0, 0.5, 5.0, 6.0, 7.5, 6.5, 8.0, 9.0, 7.0]


def write_run(folder, offsets, high_offsets=None, cases=CASES):
    """A psrr run folder: a log with a case line and a sweep for each case."""
    frequencies, rejection = read_rejection_sweep(SWEEP)
    high_offsets = high_offsets or offsets
    lines = []
    for (lanes, rng, code), offset, high_offset in zip(cases, offsets, high_offsets):
        values = [
            value + (high_offset if frequency > 1.001e6 else offset)
            for frequency, value in zip(frequencies, rejection)
        ]
        (folder / rejection_sweep_file(lanes, rng, code)).write_text(sweep_text(frequencies, values))
        at_1mhz = rejection_at(frequencies, values, 1e6)
        lines.append(case_line(lanes, rng, code, 2.0e-5, f"{at_1mhz:.6f}"))
    ops = "Note: Transient op finished successfully\n" * (OPERATING_POINTS_PER_CASE * len(lines))
    (folder / "run.log").write_text(ops + "\n".join(lines) + "\n")


def post_figures(folder, *lane_sets):
    result = run_post("psrr_post.py", folder, "--enable-sets", *(lane_sets or BOTH_SETS))
    print(result.stdout.splitlines()[-1] if result.stdout else result.stderr)
    return figures_of(result)


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_post_prints_the_lowest_band_minimum_in_either_order(tmp_path, order):
    offsets = OFFSETS if order == "forward" else OFFSETS[::-1]
    write_run(tmp_path, offsets)
    figures = post_figures(tmp_path)
    lowest = min(range(len(CASES)), key=lambda index: offsets[index])
    name = rejection_case_name(*CASES[lowest])
    print(f"{order}: lowest band minimum in case {name}")
    assert figures["band_min_db"] == pytest.approx(37.5 + offsets[lowest], abs=1e-3)
    assert figures["band_min_hz"] == pytest.approx(TROUGH_HZ, rel=1e-3)
    assert figures[f"band_min_{name}_db"] == pytest.approx(37.5 + offsets[lowest], abs=1e-3)
    assert figures["rejection_10mhz_db"] == pytest.approx(40.0 + offsets[lowest], abs=1e-3)
    assert figures["rejection_100mhz_db"] == pytest.approx(25.0 + offsets[lowest], abs=1e-3)


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_post_prints_the_lowest_of_each_set(tmp_path, order):
    offsets = OFFSETS if order == "forward" else OFFSETS[::-1]
    write_run(tmp_path, offsets)
    figures = post_figures(tmp_path)
    for lanes, lane_set in REJECTION_LANE_SETS.items():
        chosen = [offset for case, offset in zip(CASES, offsets) if case[0] == lanes]
        print(f"{order}: lowest offset {min(chosen)} with {lane_set}")
        assert figures[f"band_min_{lane_set}_db"] == pytest.approx(37.5 + min(chosen), abs=1e-3)
        assert figures[f"band_min_{lane_set}_hz"] == pytest.approx(TROUGH_HZ, rel=1e-3)
        assert figures[f"rejection_1mhz_{lane_set}_db"] == pytest.approx(
            rejection_at(*read_rejection_sweep(SWEEP), 1e6) + min(chosen), abs=1e-3
        )
    assert figures["band_min_db"] == pytest.approx(37.5 + min(offsets), abs=1e-3)


def test_post_takes_the_lowest_set_whichever_it_is(tmp_path):
    # All eight lanes lie lower here, unlike in OFFSETS
    offsets = OFFSETS[6:] + OFFSETS[:6]
    write_run(tmp_path, offsets)
    figures = post_figures(tmp_path)
    assert figures["band_min_db"] == pytest.approx(figures["band_min_eight_db"])
    assert figures["band_min_eight_db"] == pytest.approx(38.0, abs=1e-3)
    assert figures["band_min_alone_db"] == pytest.approx(43.5, abs=1e-3)
    assert figures["rejection_1mhz_db"] == pytest.approx(figures["rejection_1mhz_eight_db"])


def test_post_takes_the_high_frequencies_from_their_own_case(tmp_path):
    # The lowest band minimum and the lowest 10 MHz point lie in different cases
    highs = [3.0, 2.0, 1.5, 4.0, 6.0, 5.0, 6.0, 7.5, 6.5, 8.0, 9.0, -1.0]
    write_run(tmp_path, OFFSETS, highs)
    figures = post_figures(tmp_path)
    assert figures["band_min_db"] == pytest.approx(38.0, abs=1e-3)
    assert figures["rejection_10mhz_db"] == pytest.approx(39.0, abs=1e-3)
    assert figures["rejection_100mhz_db"] == pytest.approx(24.0, abs=1e-3)


def test_post_reads_eight_lanes_alone(tmp_path):
    write_run(tmp_path, OFFSETS[6:], cases=CASES[6:])
    figures = post_figures(tmp_path, "eight")
    assert figures["band_min_db"] == pytest.approx(43.5, abs=1e-3)
    assert figures["band_min_eight_db"] == pytest.approx(43.5, abs=1e-3)
    assert "band_min_alone_db" not in figures


@pytest.mark.parametrize("dropped", [0, 5, 11])
def test_post_fails_without_a_case(tmp_path, dropped):
    write_run(tmp_path, OFFSETS)
    log = tmp_path / "run.log"
    lines = log.read_text().splitlines()
    removed = lines.pop(len(lines) - len(CASES) + dropped)
    print(f"dropped {removed}")
    log.write_text("\n".join(lines) + "\n")
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "rejection_1mhz_db" not in result.stdout


@pytest.mark.parametrize(
    "arguments", [[], ["--enable-sets"], ["--enable-sets", "seven"], ["--enable-sets", "eight", "eight"]]
)
def test_post_fails_on_bad_arguments(tmp_path, arguments):
    write_run(tmp_path, OFFSETS)
    result = run_post("psrr_post.py", tmp_path, *arguments)
    assert result.returncode != 0
    assert "rejection_1mhz_db" not in result.stdout


def test_post_fails_on_an_unexpected_set(tmp_path):
    write_run(tmp_path, OFFSETS)
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", "eight")
    assert result.returncode != 0
    assert "does not expect" in result.stderr


def test_post_fails_on_a_seeding_count_off(tmp_path):
    write_run(tmp_path, OFFSETS)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("Note: Transient op finished successfully\n", "", 1))
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "came from a transient" in result.stderr


def test_post_fails_without_a_sweep(tmp_path):
    write_run(tmp_path, OFFSETS)
    (tmp_path / rejection_sweep_file(1, 1, -31)).unlink()
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "band_min_db" not in result.stdout


def test_post_fails_where_a_sweep_and_its_case_disagree(tmp_path):
    write_run(tmp_path, OFFSETS)
    path = tmp_path / rejection_sweep_file(8, 0, 31)
    frequencies, rejection = read_rejection_sweep(path)
    path.write_text(sweep_text(frequencies, [value + 0.1 for value in rejection]))
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "band_min_db" not in result.stdout


def test_post_fails_where_an_operating_point_is_off(tmp_path):
    write_run(tmp_path, OFFSETS)
    log = tmp_path / "run.log"
    text = log.read_text()
    line = next(line for line in text.splitlines() if line.startswith("case lanes=1 rng=1 code=0 "))
    log.write_text(text.replace(line, line.replace("iout_op=2.00000E-05", "iout_op=2.00300E-05")))
    result = run_post("psrr_post.py", tmp_path, "--enable-sets", *BOTH_SETS)
    assert result.returncode != 0
    assert "alone_5u_c0" in result.stderr
