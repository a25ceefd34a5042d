# Model fit from block runs

import math
from dataclasses import dataclass

import numpy

CELSIUS_ZERO = 273.15
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
TNOM = 30.0
STEP = 0.01

# R1 and R2 as drawn, in units of the core's resistor (res_high_po, w=1.41, l=19.5)
R1_UNITS = 2
R2_UNITS = 32


class FitError(ValueError):
    """Block runs that cannot give a model."""


@dataclass
class BlockRuns:
    """What the model bench measures on the two leaves at one corner.

    The sweeps run from -40 to 105 C with both leaves at the top of the deck,
    code 0 and the 20 uA range. iout_ptat has the CTAT copies in the output
    stage held off, iout_ctat the PTAT copies, and iout_both neither. The
    voltages across R1 and R2 and the resistor unit come from the same runs.
    The single points are settled transients at the trim temperature.
    """

    temperatures: list
    ptat_volts: list
    ctat_volts: list
    unit_ohms: list
    iout_ptat: list
    iout_ctat: list
    iout_both: list
    pin_ptat: list
    pin_ctat: list
    pin_both: list
    step_code: int
    iout_zero: float
    iout_up: float
    iout_down: float
    iout_low_range: float
    pin_volts: float
    lane_shift: float
    iout_shifted: float
    vdd: float
    supply_shift: float
    iout_supply_shifted: float


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (numpy.asarray(celsius, dtype=float) + CELSIUS_ZERO)


def resistor_law(celsius, tc1, tc2):
    dt = numpy.asarray(celsius, dtype=float) - TNOM
    return 1.0 + tc1 * dt + tc2 * dt * dt


def emitter_base_voltage(celsius, vg0, veb0, xti):
    ratio = (numpy.asarray(celsius, dtype=float) + CELSIUS_ZERO) / (TNOM + CELSIUS_ZERO)
    return vg0 - (vg0 - veb0) * ratio - xti * thermal_voltage(celsius) * numpy.log(ratio)


def core_currents(parameters, celsius):
    """PTAT and CTAT core currents of the model."""
    law = resistor_law(celsius, parameters["tc1"], parameters["tc2"])
    ptat = (thermal_voltage(celsius) * parameters["ln_n"] + parameters["vos"]) / (parameters["r1"] * law)
    veb = emitter_base_voltage(celsius, parameters["vg0"], parameters["veb0"], parameters["xti"])
    return ptat, veb / (parameters["r2"] * law)


def model_current(parameters, celsius, code=0, low_range=False):
    """IOUT of the model at its fitting supply and pin voltage."""
    ptat, ctat = core_currents(parameters, celsius)
    total = parameters["a1"] * ptat + parameters["a2"] * ctat
    total = total * (1.0 + STEP * parameters["step_gain"] * code)
    return total / parameters["ratio"] if low_range else total


def _array(values, what, positive=True):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{what} are missing or not finite")
    if positive and numpy.any(array <= 0):
        raise FitError(f"{what} must be positive")
    return array


def _least_squares(columns, target, what):
    matrix = numpy.column_stack(columns)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"the {what} fit is degenerate")
    return solution


def output_conductance(runs):
    """Output conductance and the pin voltage that it refers to, from the single points."""
    return max(0.0, (runs.iout_zero - runs.iout_shifted) / runs.lane_shift), runs.pin_volts


def at_reference_pin(runs, currents, pins):
    """Currents moved along the output conductance to the pin voltage of the single points.

    With one core's copies off, half the current flows and the lane diode
    lets the pin down by about 0.1 V, so the cascoded units give a little more.
    """
    gout, vout0 = output_conductance(runs)
    return (_array(currents, "output currents")
            + gout * (_array(pins, "IOUT pin voltages", positive=False) - vout0))


def weight_move_pct(runs):
    """How far a1 and a2 move between half current (one core's copies off) and full current.

    Each core's cascoded copies give the same current whether the other
    core's copies are on or not, and the path from nsum to IOUT carries their
    sum. A change of that path's gain with its current therefore moves both
    weights alike, by IOUT with both on over the sum of the halves, less one.
    Every current is taken at the same pin voltage.
    """
    ptat = at_reference_pin(runs, runs.iout_ptat, runs.pin_ptat)
    ctat = at_reference_pin(runs, runs.iout_ctat, runs.pin_ctat)
    both = at_reference_pin(runs, runs.iout_both, runs.pin_both)
    if not len(ptat) == len(ctat) == len(both):
        raise FitError("the sweep's records differ in length")
    return float(numpy.max(numpy.abs(both / (ptat + ctat) - 1.0)) * 100.0)


def fit(runs):
    """Model parameters from the block runs of one corner."""
    celsius = _array(runs.temperatures, "temperatures", positive=False)
    ptat_volts = _array(runs.ptat_volts, "R1 voltages")
    ctat_volts = _array(runs.ctat_volts, "R2 voltages")
    unit_ohms = _array(runs.unit_ohms, "resistor unit values")
    records = (ptat_volts, ctat_volts, unit_ohms, runs.iout_ptat, runs.iout_ctat, runs.iout_both,
               runs.pin_ptat, runs.pin_ctat, runs.pin_both)
    for record in records:
        _array(record, "block records", positive=False)
    if any(len(record) != len(celsius) for record in records):
        raise FitError("the sweep's records differ in length")
    if len(celsius) < 5:
        raise FitError("the sweep needs five temperatures or more")
    points = _array(
        [runs.iout_zero, runs.iout_up, runs.iout_down, runs.iout_low_range, runs.iout_shifted,
         runs.iout_supply_shifted], "single-point currents")
    if runs.step_code <= 0 or runs.lane_shift == 0 or runs.supply_shift == 0:
        raise FitError("the step code and both shifts must be non-zero")

    # Resistor unit: value at tnom and quadratic law
    dt = celsius - TNOM
    unit, slope, bend = _least_squares([numpy.ones_like(dt), dt, dt * dt], unit_ohms, "resistor")
    parameters = {"tnom": TNOM, "r1": R1_UNITS * unit, "r2": R2_UNITS * unit,
                  "tc1": slope / unit, "tc2": bend / unit}

    # PTAT core: VT ln(n) across R1, less the NMOS pair's offset
    vt = thermal_voltage(celsius)
    parameters["ln_n"], parameters["vos"] = _least_squares([vt, numpy.ones_like(vt)], ptat_volts, "PTAT")

    # CTAT core: VEB across R2
    ratio = (celsius + CELSIUS_ZERO) / (TNOM + CELSIUS_ZERO)
    vg0, veb0, xti = _least_squares([1.0 - ratio, ratio, -vt * numpy.log(ratio)], ctat_volts, "CTAT")
    parameters.update(vg0=vg0, veb0=veb0, xti=xti)

    # Summing weights: IOUT over each core's own current, VR1/R1 and VR2/R2
    ptat_current = ptat_volts / (R1_UNITS * unit_ohms)
    ctat_current = ctat_volts / (R2_UNITS * unit_ohms)
    iout_ptat = at_reference_pin(runs, runs.iout_ptat, runs.pin_ptat)
    iout_ctat = at_reference_pin(runs, runs.iout_ctat, runs.pin_ctat)
    parameters["a1"] = _least_squares([ptat_current], iout_ptat, "PTAT weight")[0]
    parameters["a2"] = _least_squares([ctat_current], iout_ctat, "CTAT weight")[0]

    # Step gain, range ratio, output conductance and supply coefficient
    zero, up, down, low, shifted, supplied = points
    parameters["step"] = STEP
    parameters["step_gain"] = (up - down) / (2 * runs.step_code * STEP * zero)
    parameters["ratio"] = zero / low
    parameters["gout"], parameters["vout0"] = output_conductance(runs)
    parameters["kvdd"] = (supplied / zero - 1.0) / runs.supply_shift
    parameters["vdd0"] = runs.vdd
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"the fitted {name} is not finite")
    return parameters


def fit_residuals_pct(parameters, runs):
    """Largest error of each fitted record, in percent of its own value."""
    celsius = numpy.asarray(runs.temperatures, dtype=float)
    law = resistor_law(celsius, parameters["tc1"], parameters["tc2"])
    unit = parameters["r1"] / R1_UNITS * law
    ptat = thermal_voltage(celsius) * parameters["ln_n"] + parameters["vos"]
    ctat = emitter_base_voltage(celsius, parameters["vg0"], parameters["veb0"], parameters["xti"])
    modelled = model_current(parameters, celsius)

    def worst(model, measured):
        measured = numpy.asarray(measured, dtype=float)
        return float(numpy.max(numpy.abs(model / measured - 1.0)) * 100.0)

    return {
        "unit": worst(unit, runs.unit_ohms),
        "ptat": worst(ptat, runs.ptat_volts),
        "ctat": worst(ctat, runs.ctat_volts),
        "sum": worst(modelled, at_reference_pin(runs, runs.iout_both, runs.pin_both)),
    }


def model_card(parameters, name="ossira_fitted", title=None):
    """A .model card of the Verilog-A model with the fitted parameters."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    heading = "".join(f"* {line}\n" for line in title.splitlines()) if title else ""
    return f"{heading}.model {name} ossira_model {fields}\n"
