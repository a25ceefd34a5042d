# Supply rejection cases and the psrr bench

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

# Make the checkout importable when pytest runs from elsewhere
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.measure import (  # noqa: E402
    MeasurementError,
    RejectionCase,
    lowest_rejection,
    read_waveforms,
    rejection_cases,
    transient_operating_points,
)
from test_posts import run_post  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "rejection_stand_in.sp"
BENCH = ROOT / "benches" / "rejection.inc"

# Six cases with unequal rejection, lowest in 20u_m31
LINES = [
    "case rng=0 code=0 iout_op=1.946E-05 iout_tran=1.946E-05 rejection_db=50.6",
    "case rng=0 code=31 iout_op=2.549E-05 iout_tran=2.549E-05 rejection_db=50.5",
    "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
    "case rng=1 code=0 iout_op=4.865E-06 iout_tran=4.865E-06 rejection_db=54.4",
    "case rng=1 code=31 iout_op=6.374E-06 iout_tran=6.374E-06 rejection_db=55.0",
    "case rng=1 code=-31 iout_op=3.357E-06 iout_tran=3.357E-06 rejection_db=51.7",
]


def log_of(lines):
    return "Note: some ngspice chatter\n" + "\n".join(lines) + "\nNote: done\n"


def test_cases_are_named_by_range_and_code():
    cases = rejection_cases(log_of(LINES))
    names = [case.name for case in cases]
    assert names == ["20u_c0", "20u_p31", "20u_m31", "5u_c0", "5u_p31", "5u_m31"]
    assert cases[2].rejection_db == pytest.approx(48.7)
    assert cases[4].iout_op == pytest.approx(6.374e-6)


def test_lowest_case_in_either_order():
    forward = lowest_rejection(rejection_cases(log_of(LINES)))
    backward = lowest_rejection(rejection_cases(log_of(LINES[::-1])))
    assert forward.name == backward.name == "20u_m31"
    assert forward.rejection_db == pytest.approx(48.7)


def test_lowest_of_two_unequal_cases_in_both_orders():
    low = RejectionCase("5u_c0", 5e-6, 5e-6, 41.0)
    high = RejectionCase("20u_c0", 2e-5, 2e-5, 47.0)
    assert lowest_rejection([low, high]) is low
    assert lowest_rejection([high, low]) is low


def test_operating_point_difference():
    case = RejectionCase("20u_c0", 20.02e-6, 20e-6, 45.0)
    assert case.op_differ_pct == pytest.approx(0.1)
    case = RejectionCase("20u_c0", 19.98e-6, 20e-6, 45.0)
    assert case.op_differ_pct == pytest.approx(0.1)


@pytest.mark.parametrize("dropped", range(len(LINES)))
def test_missing_case_fails(dropped):
    lines = LINES[:dropped] + LINES[dropped + 1:]
    with pytest.raises(MeasurementError):
        rejection_cases(log_of(lines))


@pytest.mark.parametrize(
    "line",
    [
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran= rejection_db=48.7",
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=nan",
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=4x.7",
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05",
        "case rng=0 code=-3l iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
        "case rng=0 code=-30 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
        "case rng=2 code=-31 iout_op=1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
        "case rng=0 code=-31 iout_op=-1.343E-05 iout_tran=1.343E-05 rejection_db=48.7",
        "case rng=0 code=-31 iout_op=1.343E-05 iout_tran=0 rejection_db=48.7",
    ],
)
def test_garbled_case_fails(line):
    lines = LINES[:2] + [line] + LINES[3:]
    with pytest.raises(MeasurementError):
        rejection_cases(log_of(lines))


def test_repeated_case_fails():
    with pytest.raises(MeasurementError):
        rejection_cases(log_of(LINES + LINES[:1]))


def test_no_cases_fail():
    with pytest.raises(MeasurementError):
        lowest_rejection([])
    with pytest.raises(MeasurementError):
        rejection_cases("")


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


def stand_in(rng, code, frequency=1e6):
    """Lane current and rejection of the stand-in deck for one case."""
    sign = 1 if code < 0 else 0
    low = 1 if code != 0 else 0
    vdd, vccd, top, pin = 3.3, 1.8, 99e3, 1e6
    r2 = 1e3 * (1 + rng)
    c1 = 159e-12 * (1 + 2 * sign + low)

    # DC: IOUT and lane are one node through VLANE
    levels = [vccd * rng, vccd * sign] + [vccd * low] * 5
    node = (vdd / top + sum(levels) / pin) / (1 / top + 1 / r2 + len(levels) / pin)
    current = (vdd - node) / top

    # AC: the pin resistors sit in parallel with R2
    omega = 2 * math.pi * frequency
    load = 1 / (1 / r2 + len(levels) / pin + 1j * omega * c1)
    rejection = -20 * math.log10(abs(load / (top + load)))
    return current, rejection


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    """Run the psrr bench's control section on the stand-in deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("psrr")
    bench = BENCH.read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    stand_in = STAND_IN.read_text()
    deck = folder / "run.sp"
    deck.write_text(stand_in + "\n" + control + "\n.end\n")
    print(f"running the psrr control section on {STAND_IN.name}")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=300,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_bench_measures_a_known_attenuation(stand_in_run):
    text = (stand_in_run / "run.log").read_text()
    cases = {case.name: case for case in rejection_cases(text)}
    for rng, range_name in [(0, "20u"), (1, "5u")]:
        for code, code_name in [(0, "c0"), (31, "p31"), (-31, "m31")]:
            case = cases[f"{range_name}_{code_name}"]
            print(f"case {case.name}: {case.rejection_db:.4f} dB")
            current, rejection = stand_in(rng, code)
            assert case.rejection_db == pytest.approx(rejection, abs=0.01)
            assert case.iout_op == pytest.approx(current, rel=1e-4)
            assert case.op_differ_pct < 0.01


def test_bench_writes_each_sweep(stand_in_run):
    cases = {case.name: case for case in rejection_cases((stand_in_run / "run.log").read_text())}
    for rng, range_name in [(0, "20u"), (1, "5u")]:
        for code, code_name in [(0, "c0"), (31, "p31"), (-31, "m31")]:
            path = stand_in_run / f"rejection_rng{rng}_code{code}.txt"
            frequencies, columns = read_waveforms(path, ["rejection"], scale="frequency")
            print(f"{path.name}: {len(frequencies)} points")
            assert frequencies[0] == pytest.approx(1e3)
            assert frequencies[-1] == pytest.approx(1e8)
            assert len(frequencies) == 201
            for frequency, rejection in zip(frequencies, columns["rejection"]):
                assert rejection == pytest.approx(stand_in(rng, code, frequency)[1], abs=0.01)

            # The case line takes the sweep's 1 MHz point
            assert frequencies[120] == pytest.approx(1e6, rel=1e-12)
            case = cases[f"{range_name}_{code_name}"]
            assert case.rejection_db == pytest.approx(columns["rejection"][120], abs=1e-3)


def test_bench_seeds_every_operating_point(stand_in_run):
    text = (stand_in_run / "run.log").read_text()
    assert transient_operating_points(text) == 18


def test_post_prints_the_lowest_case(stand_in_run):
    result = run_post("psrr_post.py", stand_in_run)
    assert result.returncode == 0, result.stderr
    figures = dict(
        line.split(" = ") for line in result.stdout.splitlines() if " = " in line
    )
    lowest = min(stand_in(rng, code)[1] for rng in (0, 1) for code in (0, 31, -31))
    assert float(figures["rejection_1mhz_db"]) == pytest.approx(lowest, abs=0.01)
    assert float(figures["rejection_5u_c0_db"]) == pytest.approx(lowest, abs=0.01)
    assert "lowest rejection in case 5u_c0" in result.stdout


def test_post_fails_on_a_missing_log(tmp_path):
    result = run_post("psrr_post.py", tmp_path)
    assert result.returncode != 0
    assert "rejection_1mhz_db" not in result.stdout

