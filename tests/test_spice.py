# ngspice process and figure parsing

import pathlib
import shutil
import sys

import pytest

# Make the checkout importable when pytest runs from elsewhere
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.spice import Ngspice, SimulationError, parse_figures, parse_number  # noqa: E402

DIVIDER = pathlib.Path(__file__).parent / "cases" / "divider.sp"


def test_figures_are_read_by_name():
    text = "noise\nsettle_us = 12.5\n  iout=1.9e-05  \nngspice 3 -> op\n"
    assert parse_figures(text) == {"settle_us": 12.5, "iout": 1.9e-05}


@pytest.mark.parametrize("text", ["", "abc", "nan", "inf", "-inf", "1.2.3"])
def test_garbled_numbers_fail(text):
    with pytest.raises(SimulationError):
        parse_number(text)


def test_garbled_figure_line_fails():
    with pytest.raises(SimulationError):
        parse_figures("iout = nan\n")


@pytest.fixture
def simulator(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with Ngspice(DIVIDER, log=tmp_path / "ngspice.log") as running:
        yield running


def test_process_keeps_state_across_reset(simulator):
    first = simulator.figures('op\necho "out = $&v(out)"')
    assert first["out"] == pytest.approx(1.0)
    simulator.command("alterparam top=3k\nreset")
    second = simulator.figures('op\necho "out = $&v(out)"')
    assert second["out"] == pytest.approx(0.5)


def test_process_error_is_raised(simulator):
    with pytest.raises(SimulationError):
        simulator.command("print no_such_vector")
