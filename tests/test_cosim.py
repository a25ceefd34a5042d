# Co-simulation bench on a stand-in reference

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.spice import parse_figures  # noqa: E402

BENCH = ROOT / "benches" / "cosim.sp"
STAND_IN = ROOT / "tests" / "cases" / "cosim_stand_in.sp"
SOURCES = [ROOT / "tb" / "cosim_top.sv", ROOT / "rtl" / "trim_reg.sv"]

# Known answers of the stand-in: 1.25% steps and a 4.2 range divisor
RESET_UA = 20.0
WRITTEN_STEPS = 16 * 1.25
DOWN_RATIO_PCT = 100 * (4 * (1 - 16 * 0.0125) / 4.2 / 0.84 - 1)


def run_bench(folder, library="ivlng"):
    """Run the bench's deck with the stand-ins in place of the kit and the cells."""
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    # Compile the register into the run folder
    print(f"compiling the trim register into {folder}")
    subprocess.run(
        ["iverilog", "-g2012", "-s", "cosim_top", "-o", "trim_register.vvp", *map(str, SOURCES)],
        cwd=folder,
        check=True,
        timeout=60,
    )

    # Swap the cells for the stand-ins and point d_cosim at the run folder
    deck = BENCH.read_text()
    deck = deck.replace(".include cells/ossira.spice", f".include {STAND_IN}\n.param vdd=3.3 vccd=1.8")
    deck, count = re.subn(r'sim_args=\["\$ROOT/[^"]+"\]', 'sim_args=["./trim_register.vvp"]', deck)
    assert count == 1
    deck = deck.replace('simulation="ivlng"', f'simulation="{library}"')
    (folder / "run.sp").write_text(deck)

    print(f"running {BENCH.name} on {STAND_IN.name} with {library}")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    result = run_bench(tmp_path_factory.mktemp("cosim"))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_reset_reads_code_zero(stand_in_run):
    figures = parse_figures(stand_in_run)
    assert figures["reset_ua"] == pytest.approx(RESET_UA, rel=1e-4)


def test_written_code_reaches_the_output(stand_in_run):
    figures = parse_figures(stand_in_run)
    print(f"written_steps = {figures['written_steps']}")
    assert figures["written_steps"] == pytest.approx(WRITTEN_STEPS, abs=0.01)


def test_sign_and_range_reach_the_output(stand_in_run):
    figures = parse_figures(stand_in_run)
    print(f"down_ratio_pct = {figures['down_ratio_pct']}")
    assert figures["down_ratio_pct"] == pytest.approx(DOWN_RATIO_PCT, abs=0.01)


def test_pins_follow_the_register(stand_in_run):
    assert "Error" not in stand_in_run


def test_missing_library_fails(tmp_path):
    result = run_bench(tmp_path, library="ivlng_missing")
    assert "d_cosim failed to load" in result.stdout + result.stderr
    assert "Error: the pins do not follow" in result.stdout
