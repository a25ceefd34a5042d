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
    """What the model bench measures on the transistors at one corner.

    The sweep holds IOUT at code 0 in the 20 uA range, the voltages across R1
    and R2 and one resistor unit, from -40 to 105 C. The single points are
    settled transients at the trim temperature.
    """

    temperatures: list
    iout: list
    ptat_volts: list
    ctat_volts: list
    unit_ohms: list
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


def fit(runs):
    """Model parameters from the block runs of one corner."""
    celsius = _array(runs.temperatures, "temperatures", positive=False)
    iout = _array(runs.iout, "output currents")
    ptat_volts = _array(runs.ptat_volts, "R1 voltages")
    ctat_volts = _array(runs.ctat_volts, "R2 voltages")
    unit_ohms = _array(runs.unit_ohms, "resistor unit values")
    if not len(celsius) == len(iout) == len(ptat_volts) == len(ctat_volts) == len(unit_ohms):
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

    # Summing weights of the modelled core currents
    ptat, ctat = core_currents(parameters, celsius)
    parameters["a1"], parameters["a2"] = _least_squares([ptat, ctat], iout, "weight")

    # Step gain, range ratio, output conductance and supply coefficient
    zero, up, down, low, shifted, supplied = points
    parameters["step"] = STEP
    parameters["step_gain"] = (up - down) / (2 * runs.step_code * STEP * zero)
    parameters["ratio"] = zero / low
    parameters["gout"] = max(0.0, (zero - shifted) / runs.lane_shift)
    parameters["vout0"] = runs.pin_volts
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
        "sum": worst(modelled, runs.iout),
    }


def model_card(parameters, name="ossira_fitted"):
    """A .model card of the Verilog-A model with the fitted parameters."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} ossira_model {fields}\n"
