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
    compliance_point,
    compliance_window,
    crossing_time,
    crossings,
    error_pct,
    output_resistance,
    overshoot_pct,
    read_temperature_sweep,
    read_waveforms,
    settle_time,
    value_at,
    window_mean,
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
    # First-order rise with tau 1 us: within 1% after ln(100) us
    times = [i * 1e-8 for i in range(2001)]
    values = [1.0 - math.exp(-t / 1e-6) for t in times]
    settled = settle_time(times, values, final=1.0, tolerance=0.01)
    assert settled == pytest.approx(math.log(100) * 1e-6, abs=1e-9)
    wider = settle_time(times, values, final=1.0, tolerance=0.02)
    assert wider == pytest.approx(math.log(50) * 1e-6, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising", "falling"])
def test_settle_interpolates_the_last_exit(sign):
    # Approach from below and from above: out at 2 (2%), in at 3 (0.5%)
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 10.0]
    values = [1.0 - sign * error for error in (1.0, 0.5, 0.02, 0.005, 0.0, 0.0)]
    assert settle_time(times, values, 1.0) == pytest.approx(2.0 + 2.0 / 3.0)


def test_settle_counts_from_the_start_time():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 0.995, 1.0, 1.0]
    exit_time = 1.0 + 0.49 / 0.495
    assert settle_time(times, values, 1.0, start=0.0) == pytest.approx(exit_time)
    assert settle_time(times, values, 1.0, start=0.5) == pytest.approx(exit_time - 0.5)
    assert settle_time(times, values, 1.0, start=2.5) == 0.0


def test_settle_catches_a_late_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 1.05, 1.0]
    assert settle_time(times, values, 1.0) == pytest.approx(3.8)


def test_settle_ends_at_the_window():
    # The excursion at 3 lies past the window, which ends settled at 2.5
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 1.05, 1.0]
    assert settle_time(times, values, 1.0, end=2.5) == pytest.approx(0.99)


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
    with pytest.raises(MeasurementError):
        settle_time([0.0, 1.0], [1.0, math.inf], 1.0)


def test_settle_fails_where_the_record_ends_outside():
    with pytest.raises(MeasurementError, match="not within 1%"):
        settle_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.02], 1.0)


def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 1.0, 1.0]
    assert window_mean(times, values, 0.0, 1.0) == pytest.approx(0.5)
    assert window_mean(times, values, 0.5, 1.0) == pytest.approx(0.75)
    assert window_mean(times, values, 0.0, 3.0) == pytest.approx(2.5 / 3.0)
    assert window_mean(times, values, 1.5, 2.5) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        window_mean(times, values, 2.0, 4.0)
    with pytest.raises(MeasurementError):
        window_mean(times, values, 1.0, 1.0)


def test_value_between_points():
    assert value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_crossings_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert crossings(times, values, 1.0) == [(0.5, True), (2.5, False)]
    assert crossing_time(times, values, 1.0, rising=False) == pytest.approx(2.5)
    assert crossing_time(times, values, 1.5, rising=True) == pytest.approx(0.75)
    with pytest.raises(MeasurementError):
        crossing_time(times, values, 1.0, rising=True, after=1.0)
    with pytest.raises(MeasurementError):
        crossing_time(times, values, 3.0, rising=True)


def test_overshoot_in_the_step_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    # Rising step past its final value by 3%, then a falling one by 2%
    assert overshoot_pct(times, [0.0, 1.03, 1.0, 1.0], 1.0, 0.0, 3.0) == pytest.approx(3.0)
    assert overshoot_pct(times, [4.0, 0.98, 1.0, 1.0], 1.0, 0.0, 3.0) == pytest.approx(2.0)
    # A rising step that stops short has none
    assert overshoot_pct(times, [0.0, 0.97, 1.0, 1.0], 1.0, 0.0, 3.0) == 0.0


def test_overshoot_rejects_a_zero_final():
    with pytest.raises(MeasurementError):
        overshoot_pct([0.0, 1.0], [0.0, 1.0], 0.0, 0.0, 1.0)


# Waveform files

def write(path, text):
    path.write_text(text)
    return path


def test_waveforms_are_read_by_name(tmp_path):
    path = write(tmp_path / "wave.txt", " time  iout  vr1 \n 0 1e-6 0.5\n 1e-6 2e-6 0.25\n")
    times, columns = read_waveforms(path, ["iout", "vr1"])
    assert times == [0.0, 1e-6]
    assert columns == {"iout": [1e-6, 2e-6], "vr1": [0.5, 0.25]}
    sweep = write(tmp_path / "sweep.txt", "v-sweep inj\n0 1\n1 0\n")
    assert read_waveforms(sweep, ["inj"], scale="v-sweep")[0] == [0.0, 1.0]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time iout\n",
        "time iout\n0 1\n",
        "time vr1\n0 1\n1 1\n",
        "time iout vr1\n0 1 1\n1 1 1\n",
        "time iout\n0 1\n1\n",
        "time iout\n0 1\n1 abc\n",
        "time iout\n0 1\n1 nan\n",
        "time iout\n0 1\n0 1\n",
    ],
    ids=["empty", "header_only", "one_row", "other_name", "extra_column", "short_row", "text", "nan", "time_stuck"],
)
def test_garbled_waveforms_fail(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(MeasurementError):
        read_waveforms(path, ["iout"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_waveforms(tmp_path / "absent.txt", ["iout"])


# Temperature sweeps

def sweep_text(temperatures):
    return "".join(f" {temperature:.8e}  {20e-6 + 1e-9 * temperature:.8e}\n" for temperature in temperatures)


def test_full_sweep_is_read(tmp_path):
    path = write(tmp_path / "sweep.txt", sweep_text(range(-40, 106, 5)))
    temperatures, records = read_temperature_sweep(path, -40.0, 105.0, 5.0)
    currents = records["current"]
    assert temperatures[0] == -40.0 and temperatures[-1] == 105.0
    assert len(currents) == 30
    assert currents[-1] == pytest.approx(20.105e-6)


def test_named_records_are_read_in_order(tmp_path):
    text = "".join(f" {temperature} {2e-5 + 1e-9 * temperature} {0.7 - 0.002 * temperature}\n"
                   for temperature in range(-40, 106, 5))
    path = write(tmp_path / "sweep.txt", text)
    temperatures, records = read_temperature_sweep(path, -40.0, 105.0, 5.0, ["iout", "veb"])
    assert records["iout"][0] == pytest.approx(1.996e-5)
    assert records["veb"][0] == pytest.approx(0.78)
    assert records["veb"][-1] == pytest.approx(0.49)
    with pytest.raises(MeasurementError, match="unexpected sweep line"):
        read_temperature_sweep(path, -40.0, 105.0, 5.0, ["iout"])


@pytest.mark.parametrize(
    "temperatures, message",
    [
        (range(-40, 101, 5), "ends at 100 C"),
        (range(-35, 106, 5), "starts at -35 C"),
        (range(-35, 111, 5), "starts at -35 C"),
        ([-40, 105], "not 30 points"),
        ([*range(-40, 50, 5), *range(55, 106, 5)], "not 30 points"),
    ],
    ids=["stops_early", "starts_late", "shifted", "ends_only", "gap"],
)
def test_short_sweeps_fail(tmp_path, temperatures, message):
    path = write(tmp_path / "sweep.txt", sweep_text(temperatures))
    with pytest.raises(MeasurementError, match=message):
        read_temperature_sweep(path, -40.0, 105.0, 5.0)


@pytest.mark.parametrize("text", ["", "-40 2e-5 1\n", "-40 abc\n"], ids=["empty", "three_fields", "text"])
def test_garbled_sweeps_fail(tmp_path, text):
    path = write(tmp_path / "sweep.txt", text)
    with pytest.raises(MeasurementError):
        read_temperature_sweep(path, -40.0, 105.0, 5.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_temperature_sweep(tmp_path / "absent.txt", -40.0, 105.0, 5.0)


def test_agreement_picks_the_worst_point_in_either_order():
    assert agreement_pct([1.0, 2.02], [1.0, 2.0]) == pytest.approx(1.0)
    assert agreement_pct([2.02, 1.0], [2.0, 1.0]) == pytest.approx(1.0)
    assert agreement_pct([0.99, 2.0], [1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        agreement_pct([1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        agreement_pct([1.0], [0.0])


def output_curve(pins, knee=2.5, resistance=1e9):
    """20 uA with a finite output resistance, falling by 1% per 10 mV above a knee."""
    return [20e-6 - (pin - 1.0) / resistance - max(0.0, pin - knee) * 1e-6 * 20 for pin in pins]


def test_compliance_of_a_known_curve():
    pins = [index * 0.01 for index in range(301)]
    currents = output_curve(pins)
    low, high, low_open, high_open = compliance_window(pins, currents, 1.0, 0.5)
    print(f"compliance {low:.3f} to {high:.3f} V")
    assert low == pytest.approx(0.0) and low_open
    assert high == pytest.approx(2.5, abs=0.011) and not high_open
    assert output_resistance(pins, currents, 1.0) == pytest.approx(1e9, rel=1e-6)
    assert compliance_point(pins, currents, 1.0) == pytest.approx(20e-6)


def test_compliance_that_never_ends_is_flagged():
    pins = [index * 0.01 for index in range(101)]
    currents = output_curve(pins)
    assert compliance_window(pins, currents, 0.5, 0.5)[2:] == (True, True)


@pytest.mark.parametrize(
    "pins, currents, nominal, message",
    [
        ([0.0, 0.5, 1.0], [1e-5, 1e-5, 1e-5], 2.0, "outside the sweep"),
        ([0.0, 0.5, 1.0], [1e-5, 2e-5, 1e-5], 0.7, "already out of tolerance"),
        ([0.0, 0.5, 0.5], [1e-5, 1e-5, 1e-5], 0.2, "must rise"),
        ([0.0, 0.5, 1.0], [1e-5, float("nan"), 1e-5], 0.2, "not finite"),
    ],
    ids=["outside", "out_at_start", "not_rising", "nan"],
)
def test_garbled_compliance_fails(pins, currents, nominal, message):
    with pytest.raises(MeasurementError, match=message):
        compliance_window(pins, currents, nominal, 0.5)


def test_flat_current_has_no_finite_resistance():
    with pytest.raises(MeasurementError, match="unbounded"):
        output_resistance([0.0, 1.0, 2.0], [1e-5, 1e-5, 1e-5], 1.0)
