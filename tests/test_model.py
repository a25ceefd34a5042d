# Model fit and trim yield readers

import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.fit import (  # noqa: E402
    R1_UNITS,
    R2_UNITS,
    BlockRuns,
    FitError,
    core_currents,
    emitter_base_voltage,
    fit,
    fit_residuals_pct,
    model_card,
    model_current,
    resistor_law,
    thermal_voltage,
    weight_move_pct,
)
import model.trim_yield as trim_yield  # noqa: E402
from model.trim_yield import YieldError, lane_factors, mismatch_set, read_card, run_corner, spreads, summary  # noqa: E402
from ossira.bench import pin_code  # noqa: E402

KNOWN = {
    "tnom": 30.0, "r1": 9600.0, "r2": 153600.0, "tc1": 5.0e-4, "tc2": 1.2e-6,
    "ln_n": 2.11, "vos": -1.0e-3, "vg0": 1.06, "veb0": 0.715, "xti": 8.0,
    "a1": 1.75, "a2": 2.0,
}
TEMPERATURES = numpy.arange(-40.0, 105.1, 5.0)


def known_runs(**changes):
    """Block runs made from the known parameters, step gain 1.02, ratio 3.98 and gout 0.4 nA/V.

    With one core's copies off the pin sits lower, so those records carry the
    current that the output conductance adds there.
    """
    parameters = {**KNOWN, "step_gain": 1.02, "ratio": 3.98}
    gout, pin = 4e-10, 1.0
    unit = parameters["r1"] / R1_UNITS * resistor_law(TEMPERATURES, parameters["tc1"], parameters["tc2"])
    ptat_volts = thermal_voltage(TEMPERATURES) * parameters["ln_n"] + parameters["vos"]
    ctat_volts = emitter_base_voltage(TEMPERATURES, parameters["vg0"], parameters["veb0"], parameters["xti"])
    ptat, ctat = core_currents(parameters, TEMPERATURES)
    half_pin = numpy.full(len(TEMPERATURES), 0.9)
    zero = float(model_current(parameters, 27.0))
    fields = dict(
        temperatures=list(TEMPERATURES), ptat_volts=list(ptat_volts), ctat_volts=list(ctat_volts),
        unit_ohms=list(unit),
        iout_ptat=list(parameters["a1"] * ptat - gout * (half_pin - pin)),
        iout_ctat=list(parameters["a2"] * ctat - gout * (half_pin - pin)),
        iout_both=list(model_current(parameters, TEMPERATURES)),
        pin_ptat=list(half_pin), pin_ctat=list(half_pin), pin_both=[pin] * len(TEMPERATURES),
        step_code=16, iout_zero=zero, iout_up=zero * (1 + 0.16 * 1.02), iout_down=zero * (1 - 0.16 * 1.02),
        iout_low_range=zero / 3.98, pin_volts=pin, lane_shift=0.5, iout_shifted=zero - 0.5 * gout,
        vdd=3.3, supply_shift=0.3, iout_supply_shifted=zero * (1 + 0.3 * 0.004),
    )
    fields.update(changes)
    return BlockRuns(**fields)


def test_fit_returns_the_known_parameters():
    runs = known_runs()
    parameters = fit(runs)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert parameters["step_gain"] == pytest.approx(1.02)
    assert parameters["ratio"] == pytest.approx(3.98)
    assert parameters["gout"] == pytest.approx(4e-10)
    assert parameters["kvdd"] == pytest.approx(0.004)
    assert weight_move_pct(runs) < 1e-6
    assert max(fit_residuals_pct(parameters, runs).values()) < 1e-6


def test_fit_tells_the_two_cores_apart():
    # Swap the weights: the fit must follow, not return the old ones
    runs = known_runs()
    ptat, ctat = core_currents(KNOWN, TEMPERATURES)
    runs.iout_ptat = list(KNOWN["a2"] * ptat)
    runs.iout_ctat = list(KNOWN["a1"] * ctat)
    runs.pin_ptat = runs.pin_ctat = runs.pin_both
    runs.iout_both = list(KNOWN["a2"] * ptat + KNOWN["a1"] * ctat)
    parameters = fit(runs)
    assert parameters["a1"] == pytest.approx(KNOWN["a2"], rel=1e-6)
    assert parameters["a2"] == pytest.approx(KNOWN["a1"], rel=1e-6)


def test_weight_move_is_read_at_one_pin_voltage():
    # 0.12% more with both cores on than the halves add up to
    runs = known_runs()
    runs.iout_both = list(numpy.asarray(runs.iout_both) * 1.0012)
    assert weight_move_pct(runs) == pytest.approx(0.12, rel=1e-3)

    # Without the pin correction the halves would read 0.1 V x gout high
    runs = known_runs()
    runs.pin_ptat = runs.pin_ctat = runs.pin_both
    assert weight_move_pct(runs) > 1e-4


def test_core_currents_move_the_right_way():
    ptat, ctat = core_currents(KNOWN, numpy.array([-40.0, 105.0]))
    assert ptat[1] > ptat[0]
    assert ctat[1] < ctat[0]


def test_step_gain_sign_and_size():
    zero = known_runs().iout_zero
    parameters = fit(known_runs(iout_up=zero * 1.32, iout_down=zero * 0.68))
    assert parameters["step_gain"] == pytest.approx(2.0)
    with_code = model_current(parameters, 27.0, code=-16) / model_current(parameters, 27.0)
    assert with_code == pytest.approx(1 - 0.32)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"iout_ptat": [math.nan] * len(TEMPERATURES)}, "not finite"),
        ({"iout_ctat": []}, "missing"),
        ({"iout_both": [1e-5] * 3}, "differ in length"),
        ({"pin_both": None}, "missing"),
        ({"ctat_volts": [-0.7] * len(TEMPERATURES)}, "positive"),
        ({"iout_low_range": 0.0}, "positive"),
        ({"step_code": 0}, "non-zero"),
        ({"temperatures": [27.0] * 3, "ptat_volts": [0.05] * 3, "ctat_volts": [0.7] * 3,
          "unit_ohms": [4800.0] * 3, "iout_ptat": [1e-5] * 3, "iout_ctat": [1e-5] * 3,
          "iout_both": [2e-5] * 3, "pin_ptat": [0.9] * 3, "pin_ctat": [0.9] * 3, "pin_both": [1.0] * 3},
         "five temperatures"),
        ({"unit_ohms": [4800.0] * len(TEMPERATURES), "temperatures": [27.0] * len(TEMPERATURES)}, "degenerate"),
    ],
    ids=["nan", "missing_run", "short", "missing_pin", "negative", "zero_point", "no_step", "few_points",
         "one_temperature"],
)
def test_garbled_runs_fail(changes, message):
    with pytest.raises(FitError, match=message):
        fit(known_runs(**changes))


def test_card_round_trips(tmp_path):
    parameters = fit(known_runs())
    card = tmp_path / "ossira_fitted.lib"
    card.write_text(model_card(parameters))
    assert card.read_text().startswith(".model ossira_fitted ossira_model ")
    assert read_card(card) == pytest.approx(parameters, rel=1e-9)


def test_garbled_card_fails(tmp_path):
    card = tmp_path / "ossira_fitted.lib"
    card.write_text(".model ossira_fitted ossira_model a1=1.7 a2=two\n")
    with pytest.raises(YieldError, match="not a number"):
        read_card(card)
    with pytest.raises(YieldError, match="cannot read"):
        read_card(tmp_path / "missing.lib")


ALTERNATE = (1, -1, 1, -1, 1, -1, 1, -1)
IN_PAIRS = (1, 1, -1, -1, 1, 1, -1, -1)


def write_sample(spec, corner, index, untrimmed, trimmed=20.0, quarter=5.0, up=0.1, down=-0.1,
                 lanes_20u=None, lanes_5u=None):
    """Write one trim sample's log, its lanes 0.1% either side of lane 0's current unless given."""
    lanes_20u = lanes_20u or [trimmed * (1 + 0.001 * sign) for sign in ALTERNATE]
    lanes_5u = lanes_5u or [quarter * (1 + 0.001 * sign) for sign in ALTERNATE]
    lanes = "".join(f"lane{lane}_20u_ua = {current}\n" for lane, current in enumerate(lanes_20u))
    lanes += "".join(f"lane{lane}_5u_ua = {current}\n" for lane, current in enumerate(lanes_5u))
    folder = spec / "trim" / f"{corner}_temp_27_vdd_3.3_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"untrimmed_ua = {untrimmed}\nsteps_needed = 1.0\ncode = 1\n"
        f"trimmed_20u_ua = {trimmed}\nerror_20u_pct = 0\ntrimmed_5u_ua = {quarter}\n"
        f"error_5u_pct = 0\nstep_gain_up_pct = {up}\nstep_gain_down_pct = {down}\n" + lanes
    )


def test_spreads_of_a_known_set(tmp_path):
    spec = tmp_path / "spec"
    for index in range(10):
        sign = 1 if index % 2 else -1
        write_sample(spec, "tt", index + 1, 20.0 + sign * 0.2, quarter=5.0 + sign * 0.01, up=sign, down=sign)
    write_sample(spec, "slow", 1, 40.0)
    samples = mismatch_set(spec, "tt")
    assert len(samples) == 10
    spread = spreads(samples)
    expected = numpy.std([19.8, 20.2] * 5, ddof=1) / 20.0
    assert spread["untrimmed"] == pytest.approx(expected)
    assert spread["step_gain"] == pytest.approx(numpy.std([0.99, 1.01] * 10, ddof=1))
    assert spread["ratio"] > 0


def test_short_or_garbled_mismatch_set_fails(tmp_path):
    spec = tmp_path / "spec"
    for index in range(9):
        write_sample(spec, "tt", index + 1, 20.0)
    with pytest.raises(YieldError, match="fewer than 10"):
        mismatch_set(spec, "tt")
    write_sample(spec, "tt", 10, 20.0)
    (spec / "trim" / "tt_temp_27_vdd_3.3_sample_10" / "command.log").write_text("untrimmed_ua = 20.0\n")
    with pytest.raises(YieldError, match="lacks"):
        mismatch_set(spec, "tt")


@pytest.mark.parametrize("pattern, correlation", [(IN_PAIRS, 0.0), (ALTERNATE, 1.0)], ids=["apart", "together"])
def test_lane_spreads_of_a_known_set(tmp_path, pattern, correlation):
    spec = tmp_path / "spec"
    for index in range(10):
        write_sample(spec, "tt", index + 1, 20.0,
                     lanes_20u=[20.0 * (1 + 0.002 * sign) for sign in ALTERNATE],
                     lanes_5u=[5.0 * (1 + 0.004 * sign) for sign in pattern])
    spread = spreads(mismatch_set(spec, "tt"))

    # Expect seven degrees of freedom a part, because each part's own mean takes one
    assert spread["lane_20u"] == pytest.approx(0.002 * (8 / 7) ** 0.5)
    assert spread["lane_5u"] == pytest.approx(0.004 * (8 / 7) ** 0.5)
    assert spread["lane_correlation"] == pytest.approx(correlation, abs=1e-12)


def test_mismatch_set_without_lanes_fails(tmp_path):
    spec = tmp_path / "spec"
    for index in range(10):
        write_sample(spec, "tt", index + 1, 20.0)
    log = spec / "trim" / "tt_temp_27_vdd_3.3_sample_4" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "lane7_5u" not in line))
    with pytest.raises(YieldError, match="lacks lane7_5u_ua"):
        mismatch_set(spec, "tt")


def test_lanes_alike_fail(tmp_path):
    spec = tmp_path / "spec"
    for index in range(10):
        write_sample(spec, "tt", index + 1, 20.0, lanes_20u=[20.0] * 8)
    with pytest.raises(YieldError, match="do not differ"):
        spreads(mismatch_set(spec, "tt"))


def test_lane_draws_keep_the_measured_spread():
    spread = {"lane_20u": 0.0011, "lane_5u": 0.0022, "lane_correlation": 0.5}
    draws = numpy.random.default_rng(7).standard_normal((20000, 2, 8))
    full, quarter = lane_factors(spread, draws)

    # Lane 0 carries the model itself
    assert numpy.all(full[:, 0] == 1) and numpy.all(quarter[:, 0] == 1)

    # Measure the drawn lanes as the trim bench's lanes are measured
    full_deviation = full / full.mean(axis=1, keepdims=True) - 1
    quarter_deviation = quarter / quarter.mean(axis=1, keepdims=True) - 1
    freedom = full.shape[0] * (full.shape[1] - 1)
    assert (numpy.sum(full_deviation ** 2) / freedom) ** 0.5 == pytest.approx(0.0011, rel=0.02)
    assert (numpy.sum(quarter_deviation ** 2) / freedom) ** 0.5 == pytest.approx(0.0022, rel=0.02)
    correlation = numpy.sum(full_deviation * quarter_deviation) / numpy.sqrt(
        numpy.sum(full_deviation ** 2) * numpy.sum(quarter_deviation ** 2))
    assert correlation == pytest.approx(0.5, abs=0.02)


def test_summary_of_every_lane():
    records = [
        (20e-6, 0.5, 1.0, 0.9, 2.0),
        (20e-6, -0.5, 1.0, 1.1, 2.0),
        (20e-6, 0.2, -1.0, 0.8, 2.6),
        (15e-6, None, None, None, None),
    ]
    figures = summary(records)

    assert figures["samples"] == 4
    assert figures["rejected"] == 0.25
    assert figures["inside_20u"] == 0.75 and figures["inside_5u"] == 0.75
    assert figures["inside_20u_lanes"] == 0.5 and figures["inside_5u_lanes"] == 0.5
    assert figures["worst_20u"] == 0.5 and figures["worst_5u"] == 1.0
    assert figures["worst_20u_lanes"] == 1.1 and figures["worst_5u_lanes"] == 2.6
    assert figures["least_ua"] == pytest.approx(15.0) and figures["greatest_ua"] == pytest.approx(20.0)


class LinearLane:
    """A stand-in for the model in its lane deck: 19 uA at a1 = 1.75, exact 1% steps, ratio 4."""

    def __init__(self, deck, log=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def start(self):
        pass

    def current(self, parameters, code, rng):
        steps = -(code & 31) if code >> 5 else code
        return 19e-6 * parameters["a1"] / 1.75 * (1 + steps / 100) / (4 if rng else 1)


def test_run_corner_trims_the_mean_of_eight_lanes(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "ossira_fitted.lib").write_text(
        ".model ossira_fitted ossira_model a1=1.75 a2=2.0 step_gain=1.0 ratio=4.0\n")
    for index in range(10):
        sign = 1 if index % 2 else -1
        write_sample(spec, "tt", index + 1, 19.0 + 0.1 * sign, up=0.2 * sign, down=-0.2 * sign,
                     lanes_20u=[20.0 * (1 + 0.002 * lane_sign) for lane_sign in ALTERNATE],
                     lanes_5u=[5.0 * (1 + 0.004 * lane_sign) for lane_sign in IN_PAIRS])
    monkeypatch.setattr(trim_yield, "ModelLane", LinearLane)
    records = run_corner(spec, spec, "tt", 200, 11, lambda text: None)

    assert len(records) == 200
    assert all(record[1] is not None for record in records)

    # Every lane holds lane 0 among its lanes, so its worst error is never below lane 0's
    for untrimmed, full, quarter, full_lanes, quarter_lanes in records:
        assert full_lanes >= abs(full) - 1e-12 and quarter_lanes >= abs(quarter) - 1e-12
        assert quarter == pytest.approx(full, abs=1e-9)

    # Expect a code found on the mean, because a code found on lane 0 keeps it within half a step
    figures = summary(records)
    assert figures["worst_20u"] > 0.5
    assert figures["inside_20u_lanes"] <= figures["inside_20u"]
    assert figures["worst_20u_lanes"] >= figures["worst_20u"]
    assert records == run_corner(spec, spec, "tt", 200, 11, lambda text: None)


@pytest.mark.parametrize("steps, code", [(0, 0), (16, 16), (-16, 48), (31, 31), (-31, 63), (-1, 33)])
def test_pin_code(steps, code):
    assert pin_code(steps) == code


@pytest.mark.parametrize("steps", [32, -32, 1.5])
def test_pin_code_outside_the_span_fails(steps):
    with pytest.raises(ValueError):
        pin_code(steps)
