# Model bench: fit the Verilog-A model from block runs, then hold it to the transistors

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import BlockRuns, fit, fit_residuals_pct, model_card  # noqa: E402
from ossira.bench import TRIM_TEMP, pin_code, pin_commands, run, temperature_sweep  # noqa: E402
from ossira.measure import agreement_pct  # noqa: E402
from ossira.spice import Ngspice, SimulationError  # noqa: E402

CODES = (0, 31, -31)
STEP_CODE = 16
LANE_SHIFT = 0.5
SUPPLY_SHIFT = 0.3
SUPPLY_HIGHEST = 3.6

# Replica of the core resistor unit, to read R1 and R2 at this corner
REPLICA = [
    "VREPLICA replica 0 1",
    "XREPLICA replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=19.5",
]

# Sweep records: IOUT, the voltages across R1 and R2, and the resistor unit
PROBES = {
    "iout": "i(vlane)",
    "ptat_volts": "v(xdut.xcore.r1_top) - v(xdut.xcore.r1_bottom)",
    "ctat_volts": "v(xdut.xcore.r2_top)",
    "unit_ohms": "-1/i(vreplica)",
}


def case_name(code, rng):
    """Name of a code and range, as 20u_p31 or 5u_m31."""
    sign = "p" if code > 0 else "m" if code < 0 else "c"
    return f"{'5u' if rng else '20u'}_{sign}{abs(code)}"


def transistor_sweep(reference, folder, code, rng, vdd, probes):
    """Sweep the reference at one code and range, held to transient starts at both ends."""
    path = folder / f"transistors_{case_name(code, rng)}.txt"
    temperatures, records, _, _ = reference.held_sweep(path, pin_code(code), rng, vdd, probes)
    return temperatures, records


def block_runs(reference, settings):
    """Measure the core currents, step gain, ratio, output conductance and supply coefficient."""
    vdd = settings["vdd"]
    temperatures, records = transistor_sweep(reference, settings["folder"], 0, 0, vdd, PROBES)

    # Single points at the trim temperature
    zero, pin = reference.settled(0, 0, TRIM_TEMP, vdd)
    up = reference.settled_current(pin_code(STEP_CODE), 0, TRIM_TEMP, vdd)
    down = reference.settled_current(pin_code(-STEP_CODE), 0, TRIM_TEMP, vdd)
    low = reference.settled_current(0, 1, TRIM_TEMP, vdd)
    shifted = reference.settled_current(0, 0, TRIM_TEMP, vdd, lane_shift=LANE_SHIFT)
    supply_shift = SUPPLY_SHIFT if vdd + SUPPLY_SHIFT <= SUPPLY_HIGHEST + 1e-9 else -SUPPLY_SHIFT
    supplied = reference.settled_current(0, 0, TRIM_TEMP, vdd + supply_shift)

    return BlockRuns(
        temperatures=temperatures, step_code=STEP_CODE, iout_zero=zero, iout_up=up,
        iout_down=down, iout_low_range=low, pin_volts=pin, lane_shift=LANE_SHIFT,
        iout_shifted=shifted, vdd=vdd, supply_shift=supply_shift,
        iout_supply_shifted=supplied, **records,
    ), records["iout"]


def write_model_deck(settings, parameters):
    """Compile the model and write its lane deck with the fitted card."""
    folder = settings["folder"]
    compiled = folder / "ossira.osdi"
    result = subprocess.run(
        ["openvaf", str(ROOT / "model" / "ossira.va"), "-o", str(compiled)],
        capture_output=True, text=True,
    )
    if result.returncode != 0 or not compiled.exists():
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}".strip())
    card = folder / "ossira_fitted.lib"
    card.write_text(model_card(parameters))
    deck = folder / "model_lane.sp"
    deck.write_text(
        "* Fitted model in the lane\n"
        f".include {settings['header']}\n"
        f".include {ROOT / 'model' / 'ossira.spice'}\n"
        f".include {card}\n"
        f".include {ROOT / 'benches' / 'lane.inc'}\n"
        "* Device under test\n"
        "XDUT VDDA 0 VCCD IOUT RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ossira\n"
        ".control\n"
        f"pre_osdi {compiled}\n"
        ".endc\n"
        ".end\n"
    )
    return deck


def bench(reference, settings):
    folder = settings["folder"]
    vdd = settings["vdd"]

    # Fit the model from the block runs
    runs, iout_zero = block_runs(reference, settings)
    parameters = fit(runs)
    for name, value in fit_residuals_pct(parameters, runs).items():
        print(f"fit_{name}_pct = {value:.4f}")
    for name in ("a1", "a2", "ln_n", "step_gain", "ratio"):
        print(f"{name} = {parameters[name]:.5f}")

    # Sweep the transistors at every code and range
    measured = {}
    for rng in (0, 1):
        for code in CODES:
            if (code, rng) == (0, 0):
                measured[code, rng] = iout_zero
                continue
            _, records = transistor_sweep(reference, folder, code, rng, vdd, {"iout": "i(vlane)"})
            measured[code, rng] = records["iout"]

    # Sweep the model at the same codes and ranges
    deck = write_model_deck(settings, parameters)
    worst = 0.0
    with Ngspice(deck, log=folder / "model.log") as model:
        for (code, rng), currents in measured.items():
            model.command("\n".join(pin_commands(pin_code(code), rng) + [f"alterparam vdd={vdd}", "reset"]))
            _, records = temperature_sweep(model, folder / f"model_{case_name(code, rng)}.txt", {"iout": "i(vlane)"})
            error = agreement_pct(records["iout"], currents)
            print(f"error_{case_name(code, rng)}_pct = {error:.4f}")
            worst = max(worst, error)
    print(f"error_pct = {worst:.4f}")


run(bench, "Model against transistors", extra=REPLICA)
