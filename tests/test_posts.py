# Post scripts of the decks

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Make the checkout importable when pytest runs from elsewhere
sys.path.insert(0, str(ROOT))

from ossira.spice import parse_figures  # noqa: E402


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures_of(completed):
    assert completed.returncode == 0, completed.stderr
    return parse_figures(completed.stdout)


def write_record(path, columns):
    """Write columns in the layout of wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pwl(points, times):
    """Sample a piecewise-linear wave given as (time, value) corners."""
    samples = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                samples.append(v0 + (time - t0) / (t1 - t0) * (v1 - v0))
                break
    return samples


# Ramp settling, from waveforms that ngspice writes

@pytest.fixture(scope="module")
def ramp_records(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("ramp")
    for name in ("late_ptat", "late_ctat"):
        (folder / name).mkdir()
    print("running tests/cases/ramp_pwl.sp")
    subprocess.run(["ngspice", "-b", str(CASES / "ramp_pwl.sp")], cwd=folder, capture_output=True, check=True, timeout=120)
    return folder


@pytest.mark.parametrize(
    "order, ptat, ctat",
    [("late_ptat", 8.6, 5.8), ("late_ctat", 5.8, 8.6)],
)
def test_ramp_settling_of_each_signal(ramp_records, order, ptat, ctat):
    figures = figures_of(run_post("settle.py", ramp_records / order, "--after", "0", "iout", "vr1", "vr2"))
    assert figures["settle_us"] == pytest.approx(13.8, abs=1e-3)
    assert figures["ptat_settle_us"] == pytest.approx(ptat, abs=1e-3)
    assert figures["ctat_settle_us"] == pytest.approx(ctat, abs=1e-3)


@pytest.mark.parametrize("order", ["late_ptat", "late_ctat"])
def test_ramp_settling_of_the_later_core(ramp_records, order, tmp_path):
    # Drop the output column, as the core bench writes none
    lines = (ramp_records / order / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(" ".join(line.split()[:1] + line.split()[2:]) for line in lines) + "\n")
    figures = figures_of(run_post("settle.py", tmp_path, "--after", "0", "--later", "vr1", "vr2"))
    assert figures["settle_us"] == pytest.approx(8.6, abs=1e-3)
    assert sorted([figures["ptat_settle_us"], figures["ctat_settle_us"]]) == pytest.approx([5.8, 8.6], abs=1e-3)


def test_ramp_settling_of_the_later_core_refuses_the_output(ramp_records):
    completed = run_post("settle.py", ramp_records / "late_ptat", "--after", "0", "--later", "iout", "vr1", "vr2")
    assert completed.returncode != 0
    assert completed.stdout.count(" = ") == 0


def test_ramp_settling_counts_after_the_ramp(ramp_records, tmp_path):
    # Keep the output column alone, as the slow ramp writes it
    lines = (ramp_records / "late_ptat" / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    figures = figures_of(run_post("settle.py", tmp_path, "--after", "12e-6", "iout"))
    assert figures == {"settle_us": pytest.approx(1.8, abs=1e-3)}
    figures = figures_of(run_post("settle.py", tmp_path, "--after", "20e-6", "iout"))
    assert figures == {"settle_us": 0.0}


def test_ramp_settling_needs_its_columns(ramp_records):
    completed = run_post("settle.py", ramp_records / "late_ptat", "--after", "0", "iout")
    assert completed.returncode != 0
    assert "not time iout" in completed.stderr


@pytest.mark.parametrize("text", ["", "time iout\n0 0\n1e-6 x\n"], ids=["empty", "garbled"])
def test_ramp_settling_fails_on_garbled_input(tmp_path, text):
    (tmp_path / "settle.txt").write_text(text)
    completed = run_post("settle.py", tmp_path, "--after", "0", "iout")
    assert completed.returncode != 0
    assert completed.stdout.count(" = ") == 0


def test_ramp_settling_fails_without_its_file(tmp_path):
    completed = run_post("settle.py", tmp_path, "--after", "0", "iout")
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr


# Range toggle

TOGGLE_TIMES = [i * 0.25e-6 for i in range(401)]


def toggle_record(folder, slow_edge):
    """RANGE flips at 40 us and back at 70 us, one edge slower than the other.

    After each edge the output passes its new level, by 3% on the slow edge
    and by 2% on the quick one, and comes back linearly from 0.5 us after the
    pin's corner: the slow edge within 1% at 1.8333 us, the quick one at 1.25 us.
    """
    slow = [(0.0, 0.03), (2e-6, 0.0)]
    quick = [(0.0, 0.02), (0.5e-6, 0.02), (1e-6, 0.0)]
    down, up = (slow, quick) if slow_edge == "5u" else (quick, slow)
    pin = [(0.0, 0.0), (40e-6, 0.0), (40.25e-6, 1.8), (70e-6, 1.8), (70.25e-6, 0.0), (100e-6, 0.0)]
    iout = [(0.0, 20e-6), (40e-6, 20e-6)]
    iout += [(40.5e-6 + time, 5e-6 * (1 - excess)) for time, excess in down]
    iout += [(70e-6, 5e-6)]
    iout += [(70.5e-6 + time, 20e-6 * (1 + excess)) for time, excess in up]
    iout += [(100e-6, 20e-6)]
    write_record(folder / "toggle.txt", {"time": TOGGLE_TIMES, "pin": pwl(pin, TOGGLE_TIMES), "iout": pwl(iout, TOGGLE_TIMES)})


def test_toggle_record_is_as_described(tmp_path):
    # Check the helper before trusting the answers below
    toggle_record(tmp_path, "5u")
    lines = (tmp_path / "toggle.txt").read_text().splitlines()
    rows = {round(float(line.split()[0]) * 1e9): float(line.split()[2]) for line in lines[1:]}
    assert rows[40500] == pytest.approx(4.85e-6)
    assert rows[41750] == pytest.approx(5e-6 * (1 - 0.01125))
    assert rows[70500] == pytest.approx(20.4e-6)
    assert rows[71250] == pytest.approx(20.2e-6)


@pytest.mark.parametrize("slow_edge", ["5u", "20u"])
def test_toggle_takes_the_worse_edge(tmp_path, slow_edge):
    toggle_record(tmp_path, slow_edge)
    figures = figures_of(run_post("toggle.py", tmp_path))

    # Each edge starts where the pin has moved 2% of its swing, 5 ns after its corner
    slow_back = 0.5 + 2.0 * 2 / 3 - 0.005
    quick_back = 0.5 + 0.5 + 0.25 - 0.005
    other = "20u" if slow_edge == "5u" else "5u"
    assert figures[f"back_{slow_edge}_us"] == pytest.approx(slow_back, abs=1e-4)
    assert figures[f"back_{other}_us"] == pytest.approx(quick_back, abs=1e-4)
    assert figures["back_us"] == pytest.approx(slow_back, abs=1e-4)
    assert figures[f"peak_{slow_edge}_pct"] == pytest.approx(3.0, abs=1e-4)
    assert figures[f"peak_{other}_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["peak_pct"] == pytest.approx(3.0, abs=1e-4)
    assert figures["iout_5u_ua"] == pytest.approx(5.0)
    assert figures["iout_20u_ua"] == pytest.approx(20.0)
    assert figures["return_differ_pct"] == 0.0


def test_toggle_needs_both_edges(tmp_path):
    write_record(tmp_path / "toggle.txt", {"time": [0.0, 1e-6, 2e-6], "pin": [0.0, 1.8, 1.8], "iout": [20e-6, 5e-6, 5e-6]})
    completed = run_post("toggle.py", tmp_path)
    assert completed.returncode != 0
    assert "rise once and then fall once" in completed.stderr


@pytest.mark.parametrize("text", ["", "time pin iout\n0 0 2e-5\n1e-6 0 inf\n"], ids=["empty", "garbled"])
def test_toggle_fails_on_garbled_input(tmp_path, text):
    (tmp_path / "toggle.txt").write_text(text)
    completed = run_post("toggle.py", tmp_path)
    assert completed.returncode != 0
    assert completed.stdout.count(" = ") == 0


def test_toggle_fails_without_its_file(tmp_path):
    completed = run_post("toggle.py", tmp_path)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr


# Start-up release

SWEEP = [1.0 + i * 0.5e-3 for i in range(401)]


def release_records(folder, ptat_gate, ctat_gate):
    """Cores with sense voltages of 2.0 and 2.5 V, and legs that release at given gate voltages.

    Each leg's sense voltage rises as 5 (vsg - 1) V, and its injection falls
    from 10 uA to 0 over 1 mV from its release voltage.
    """
    times = [i * 1e-6 for i in range(31)]
    write_record(folder / "release_cores.txt", {"time": times, "core_p": [2.0] * 31, "core_c": [2.5] * 31})
    sense = [5.0 * (vsg - 1.0) for vsg in SWEEP]
    legs = {"v-sweep": SWEEP}
    for leg, gate in (("p", ptat_gate), ("c", ctat_gate)):
        legs[f"sense_{leg}"] = sense
        legs[f"inj_{leg}"] = pwl([(0.0, 10e-6), (gate - 0.5e-3, 10e-6), (gate + 0.5e-3, 0.0), (2.0, 0.0)], SWEEP)
    write_record(folder / "release_legs.txt", legs)


@pytest.mark.parametrize("ptat_gate, ctat_gate", [(1.1, 1.16), (1.16, 1.1)], ids=["ptat_first", "ctat_first"])
def test_release_ratio_of_each_leg(tmp_path, ptat_gate, ctat_gate):
    release_records(tmp_path, ptat_gate, ctat_gate)
    figures = figures_of(run_post("release.py", tmp_path))
    assert figures["ptat_release_vsg_v"] == pytest.approx(ptat_gate, abs=1e-4)
    assert figures["ctat_release_vsg_v"] == pytest.approx(ctat_gate, abs=1e-4)
    assert figures["ptat_ratio_pct"] == pytest.approx(100 * 5 * (ptat_gate - 1) / 2.0, abs=1e-3)
    assert figures["ctat_ratio_pct"] == pytest.approx(100 * 5 * (ctat_gate - 1) / 2.5, abs=1e-3)


def test_release_fails_where_a_core_is_off(tmp_path):
    release_records(tmp_path, 1.1, 1.16)
    write_record(tmp_path / "release_cores.txt", {"time": [0.0, 1e-5], "core_p": [0.0, 0.0], "core_c": [2.5, 2.5]})
    completed = run_post("release.py", tmp_path)
    assert completed.returncode != 0
    assert "the core is off" in completed.stderr


def test_release_fails_where_a_leg_never_releases(tmp_path):
    release_records(tmp_path, 1.1, 1.3)
    completed = run_post("release.py", tmp_path)
    assert completed.returncode != 0
    assert "does not fall" in completed.stderr


@pytest.mark.parametrize("name", ["release_cores.txt", "release_legs.txt"])
def test_release_fails_on_garbled_input(tmp_path, name):
    release_records(tmp_path, 1.1, 1.16)
    text = (tmp_path / name).read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(text) + "\n")
    completed = run_post("release.py", tmp_path)
    assert completed.returncode != 0
    assert "is not a number" in completed.stderr


def test_release_fails_without_its_files(tmp_path):
    completed = run_post("release.py", tmp_path)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
