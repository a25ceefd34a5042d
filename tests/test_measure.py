# Measurement functions

import math
import pathlib
import sys

import pytest

# Make the checkout importable when pytest runs from elsewhere
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ossira.measure import (  # noqa: E402
    MeasurementError,
    agreement_pct,
    box_ppm,
    error_pct,
    settle_time,
)


def test_error_sign_and_size():
    assert error_pct(20.2e-6, 20e-6) == pytest.approx(1.0)
    assert error_pct(19.8e-6, 20e-6) == pytest.approx(-1.0)
    assert error_pct(5e-6, 20e-6) == pytest.approx(-75.0)


def test_box_of_a_straight_line():
    # 1000 ppm/C slope about 20 uA over 100 C
    temperatures = [0.0, 50.0, 100.0]
    currents = [19e-6, 20e-6, 21e-6]
    assert box_ppm(temperatures, currents) == pytest.approx(1000.0)


def test_box_takes_extremes_in_either_order():
    temperatures = [-40.0, 27.0, 105.0]
    bowed = [20.0e-6, 20.1e-6, 20.0e-6]
    forward = box_ppm(temperatures, bowed)
    assert forward == pytest.approx(1e6 * 0.1 / (20.0333 * 145), rel=1e-4)
    assert box_ppm(temperatures[::-1], bowed[::-1]) == pytest.approx(forward)
    rising = box_ppm(temperatures, [19.9e-6, 20.0e-6, 20.1e-6])
    falling = box_ppm(temperatures, [20.1e-6, 20.0e-6, 19.9e-6])
    assert rising == pytest.approx(falling)


def test_box_rejects_bad_records():
    with pytest.raises(MeasurementError):
        box_ppm([], [])
    with pytest.raises(MeasurementError):
        box_ppm([27.0], [20e-6])
    with pytest.raises(MeasurementError):
        box_ppm([0.0, 1.0], [20e-6])
    with pytest.raises(MeasurementError):
        box_ppm([0.0, 1.0], [20e-6, math.nan])
    with pytest.raises(MeasurementError):
        box_ppm([5.0, 5.0], [20e-6, 21e-6])


def test_settle_of_a_step_response():
    # First-order rise with tau 1 us: within 1% after 4.605 us
    times = [i * 1e-8 for i in range(2001)]
    values = [1.0 - math.exp(-t / 1e-6) for t in times]
    settled = settle_time(times, values, final=1.0, tolerance=0.01)
    assert settled == pytest.approx(4.605e-6, abs=2e-8)
    halved = settle_time(times, values, final=1.0, tolerance=0.02)
    assert halved == pytest.approx(3.912e-6, abs=2e-8)


def test_settle_counts_from_the_start_time():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 0.995, 1.0, 1.0]
    assert settle_time(times, values, 1.0, start=0.0) == pytest.approx(1.0)
    assert settle_time(times, values, 1.0, start=0.5) == pytest.approx(0.5)
    assert settle_time(times, values, 1.0, start=1.5) == 0.0


def test_settle_catches_a_late_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 1.05, 1.0]
    assert settle_time(times, values, 1.0) == pytest.approx(3.0)


def test_settle_rejects_bad_records():
    with pytest.raises(MeasurementError):
        settle_time([], [], 1.0)
    with pytest.raises(MeasurementError):
        settle_time([0.0, 1.0], [1.0], 1.0)
    with pytest.raises(MeasurementError):
        settle_time([0.0, 1.0], [1.0, 1.0], 0.0)
    with pytest.raises(MeasurementError):
        settle_time([1.0, 0.0], [1.0, 1.0], 1.0)
    with pytest.raises(MeasurementError):
        settle_time([0.0, 1.0], [1.0, 1.0], 1.0, start=2.0)


def test_agreement_picks_the_worst_point_in_either_order():
    assert agreement_pct([1.0, 2.02], [1.0, 2.0]) == pytest.approx(1.0)
    assert agreement_pct([2.02, 1.0], [2.0, 1.0]) == pytest.approx(1.0)
    assert agreement_pct([0.99, 2.0], [1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        agreement_pct([1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        agreement_pct([1.0], [0.0])
