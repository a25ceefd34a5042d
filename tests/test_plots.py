# Datasheet plot readers

import importlib.util
import pathlib
import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "plot_run"
SCRIPT = ROOT / "doc" / "plots.py"
FIGURES = ["iout_temperature.png", "trim_error.png", "rejection.png", "startup.png", "lane_enable.png", "lanes_at_once.png"]
LARGEST_FIGURE = 80 * 1024

# Load the script as a module, because doc is no package
specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path):
    """A copy of the made-up run folder that a test may spoil."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str


def plot(folder, output, capsys):
    """Run the script's main on a folder, as the command line would."""
    capsys.readouterr()
    returncode = plots.main([str(folder), "--limits", str(folder / "limits.toml"), "--out", str(output)])
    captured = capsys.readouterr()
    print(f"plotted {folder.name}: exit {returncode}, {captured.err.strip() or 'no error'}")
    return Result(returncode, captured.out, captured.err)


def test_made_up_run_gives_every_figure(run, tmp_path, capsys):
    result = plot(run, tmp_path / "out", capsys)
    assert result.returncode == 0, result.stderr
    for name in FIGURES:
        path = tmp_path / "out" / name
        assert path.is_file()
        assert path.stat().st_size < LARGEST_FIGURE
        assert f"wrote {path}" in result.stdout
    assert "rejection plot shows slow_lowres alone" in result.stdout


def test_readers_keep_the_values(run):
    corners, rows = plots.read_limits(run / "limits.toml")
    assert corners == ["slow", "slow_lowres"]
    assert plots.limit(rows, "trim_error_5u", "max") == 2.5

    errors = plots.read_trim_errors(run / "spec" / "values.csv", "trim_error_20u", corners, 3)
    assert list(errors["slow_lowres"]) == [0.12, -0.44, 0.27]

    sweeps = plots.read_drift(run / "spec", corners)
    temperatures, currents = sweeps["slow"]["5u"]
    assert list(temperatures) == [-40.0, 32.5, 105.0]
    assert currents[1] == pytest.approx(5.01e-6)

    ramps = plots.read_ramps(run / "spec", corners, [-40.0, 105.0])
    assert sorted(ramps) == [("slow", -40.0), ("slow", 105.0), ("slow_lowres", -40.0), ("slow_lowres", 105.0)]
    times, signals = ramps["slow_lowres", 105.0]
    assert signals["vr1"][2] == pytest.approx(0.07)

    rejection = plots.read_rejection(run / "spec", corners)
    assert list(rejection) == ["slow_lowres"]
    assert sorted(rejection["slow_lowres"]) == [1, 8]
    frequencies, values = rejection["slow_lowres"][8][0, -31]
    assert values[1] == pytest.approx(49.9)
    frequencies, values = rejection["slow_lowres"][1][0, -31]
    assert values[1] == pytest.approx(40.9)
    assert len(rejection["slow_lowres"][1]) == len(rejection["slow_lowres"][8]) == 6


@pytest.mark.parametrize(
    "name, corner",
    [("slow_lowres_temp_-40", "slow_lowres"), ("slow_temp_105", "slow"), ("slow", "slow")],
)
def test_run_names_take_the_longest_corner(name, corner):
    assert plots.parse_run_name(name, ["slow", "slow_lowres"])[0] == corner


@pytest.mark.parametrize(
    "missing",
    [
        "limits.toml",
        "spec/values.csv",
        "spec/drift/slow/sweep_5u.txt",
        "spec/drift/slow_lowres",
        "spec/psrr/slow_lowres/run.log",
        "spec/psrr/slow_lowres/rejection_lanes8_rng1_code-31.txt",
        "spec/psrr/slow_lowres/rejection_lanes1_rng0_code0.txt",
        "spec/psrr",
        "spec/ramp_fast/slow_lowres_temp_105/settle.txt",
        "spec/ramp_fast/slow_temp_-40",
        "spec/lane_enable/slow/lane_enable.txt",
        "spec/lane_enable",
        "spec/lanes_at_once/slow/post.log",
        "spec/lane_enable/slow/post.log",
        "commit",
    ],
)
def test_missing_file_fails(run, tmp_path, capsys, missing):
    path = run / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    result = plot(run, tmp_path / "out", capsys)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "file, old, new",
    [
        ("spec/values.csv", "sample 2,0.34", "sample 2,"),
        ("spec/values.csv", "sample 2,0.34", "sample 2,nan"),
        ("spec/values.csv", "sample 2,0.34", "sample 1,0.34"),
        ("spec/values.csv", "slow_lowres temp=27 vdd=3.3 sample 3,0.27", "fast temp=27 vdd=3.3 sample 3,0.27"),
        ("spec/values.csv", "row,where,value", "row,place,value"),
        ("spec/drift/slow/sweep_20u.txt", "2.0040000000e-05", "2.00400000x0e-05"),
        ("spec/drift/slow/sweep_20u.txt", " 3.2500000000e+01", " 1.2000000000e+02"),
        ("spec/drift/slow_lowres/sweep_5u.txt", "5.0100000000e-06", "-5.0100000000e-06"),
        ("spec/drift/slow_lowres/sweep_5u.txt", " 3.2500000000e+01", " 3.0000000000e+01"),
        ("spec/ramp_fast/slow_temp_105/settle.txt", "4.2000000000e-02", ""),
        ("spec/ramp_fast/slow_temp_105/settle.txt", " vr2", " vr3"),
        ("spec/psrr/slow_lowres/rejection_lanes8_rng0_code31.txt", "5.1800000000e+01", "inf"),
        ("spec/psrr/slow_lowres/rejection_lanes8_rng0_code31.txt", "1.0000000000e+06", "1.1000000000e+06"),
        ("spec/psrr/slow_lowres/rejection_lanes1_rng1_code-31.txt", "4.3200000000e+01", "4.3300000000e+01"),
        ("spec/psrr/slow_lowres/run.log", "rejection_db=51.8", "rejection_db=51.7"),
        ("spec/psrr/slow_lowres/run.log", "code=-31", "code=-30"),
        ("spec/psrr/slow_lowres/run.log", "lanes=1 rng=1 code=0", "lanes=2 rng=1 code=0"),
        ("spec/psrr/slow_lowres/run.log", "lanes=8 rng=0 code=0", "lanes=8 rng=0 code=31"),
        ("spec/psrr/slow_lowres/run.log", "others=0 rejection_db=45.9", "others=6.37354E-06 rejection_db=45.9"),
        ("limits.toml", "min = 40", "min = forty"),
        ("limits.toml", "samples = 3\ncorners", "samples = 4\ncorners"),
        ("spec/lane_enable/slow/lane_enable.txt", " iout", " lane0"),
        ("spec/lane_enable/slow/post.log", "lanes_2_peak_pct = 0.6000", "lanes_2_peak_pct = 0.6x00"),
        ("spec/lane_enable/slow/post.log", "lanes_4_peak_pct = 1.2000", "lanes_4_back_pct = 1.2000"),
        ("spec/lanes_at_once/slow/post.log", "peak_pct = 2.2000", "peak_pct ="),
        ("commit", "1234abc", "a folder"),
    ],
)
def test_garbled_file_fails(run, tmp_path, capsys, file, old, new):
    path = run / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = plot(run, tmp_path / "out", capsys)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert not (tmp_path / "out").exists()


def test_unknown_run_folder_fails(run, tmp_path, capsys):
    shutil.copytree(run / "spec" / "ramp_fast" / "slow_temp_105", run / "spec" / "ramp_fast" / "slow_temp_27")
    result = plot(run, tmp_path / "out", capsys)
    assert result.returncode != 0
    assert "slow_temp_27" in result.stderr


def test_command_fails_without_a_run(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent"), "--out", str(tmp_path / "out")],
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(result.stderr)
    assert result.returncode != 0
    assert "holds no spec folder" in result.stderr
    assert not (tmp_path / "out").exists()
