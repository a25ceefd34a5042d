# Model bench: fit the Verilog-A model from block runs, then hold it to the transistors

import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import BlockRuns, fit, fit_residuals_pct, model_card, weight_move_pct  # noqa: E402
from ossira.bench import (  # noqa: E402
    DEVICE_UNDER_TEST,
    SWEEP_COLD,
    SWEEP_HOT,
    TRIM_TEMP,
    Reference,
    pin_code,
    pin_commands,
    run,
    temperature_sweep,
    write_deck,
)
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

# Every leaf at the top of the deck, each core's gate pair switched at the stage
# A copy is held off by tying its gate pair to VDDA through 1 Ohm, while the
# line from the core sees 1 TOhm. The gates draw no current, so 1 Ohm in a
# line that is on drops nothing. IOUT is lane 0, and all eight lanes are
# enabled and loaded as in the whole reference.
BLOCKS = [
    ".param ptat_copies=1 ctat_copies=1",
    "XCORE VDDA 0 pg_p pc_p pg_c pc_c bias_core",
    *[
        line
        for net, copies in (("pg_p", "ptat"), ("pc_p", "ptat"), ("pg_c", "ctat"), ("pc_c", "ctat"))
        for line in (
            f"RLINE_{net} {net} stage_{net} {{1 + 1e12*(1 - {copies}_copies)}}",
            f"RHOLD_{net} stage_{net} VDDA {{1 + 1e12*{copies}_copies}}",
        )
    ],
    "XOUT VDDA 0 VCCD stage_pg_p stage_pc_p stage_pg_c stage_pc_c RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0",
    "+ gate pout pout_c nsum nsum_c s s_n t4 t4_n t3 t3_n t2 t2_n t1 t1_n t0 t0_n range_hv range_hv_n output_stage",
    "XLANES VDDA 0 VCCD gate pout pout_c range_hv range_hv_n EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0",
    "+ IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 lane_array",
]

# Block records: the IOUT pin and current, the voltages across R1 and R2, and the resistor unit
# The pin comes first, because once a vector is named iout, v(iout) reads it
# in place of the node.
PROBES = {
    "pin": "v(iout)",
    "iout": "i(vlane)",
    "ptat_volts": "v(xcore.r1_top) - v(xcore.r1_bottom)",
    "ctat_volts": "v(xcore.r2_top)",
    "unit_ohms": "-1/i(vreplica)",
}

# Copies on in each block sweep: (ptat_copies, ctat_copies)
BLOCK_SWEEPS = {"ptat": (1, 0), "ctat": (0, 1), "both": (1, 1)}


def case_name(code, rng):
    """Name of a code and range, as 20u_p31 or 5u_m31."""
    sign = "p" if code > 0 else "m" if code < 0 else "c"
    return f"{'5u' if rng else '20u'}_{sign}{abs(code)}"


def transistor_sweeps(reference, folder, code, vdd, probes):
    """Sweep the reference at one code in both ranges, held to transient starts at both ends.

    One transient at each end reads both ranges, so the two sweeps share their starts.
    """
    cold, hot = (reference.settled_ranges(pin_code(code), temp, vdd) for temp in (SWEEP_COLD, SWEEP_HOT))
    records = {}
    for rng in (0, 1):
        path = folder / f"transistors_{case_name(code, rng)}.txt"
        _, records[rng], _, _ = reference.held_sweep(path, pin_code(code), rng, vdd, probes,
                                                     ends=[cold[rng], hot[rng]])
    return records


def block_runs(settings):
    """Sweep each core's copies alone and together, then take the single points at 27 C."""
    folder = settings["folder"]
    vdd = settings["vdd"]
    deck = write_deck(settings, "Every leaf at the top", REPLICA, top=BLOCKS, name="blocks.sp")
    sweeps = {}
    with Reference(deck, log=folder / "blocks.log") as blocks:
        for name, (ptat, ctat) in BLOCK_SWEEPS.items():
            blocks.command(f"alterparam ptat_copies={ptat}\nalterparam ctat_copies={ctat}")
            path = folder / f"blocks_{name}.txt"
            sweeps[name] = blocks.held_sweep(path, 0, 0, vdd, PROBES)[:2]
            print(f"note: fit from {path.name}: PTAT copies {'on' if ptat else 'off'}, "
                  f"CTAT copies {'on' if ctat else 'off'}")

        # Single points with both cores' copies on
        blocks.command("alterparam ptat_copies=1\nalterparam ctat_copies=1")
        zero, pin = blocks.settled(0, 0, TRIM_TEMP, vdd)
        up = blocks.settled_current(pin_code(STEP_CODE), 0, TRIM_TEMP, vdd)
        down = blocks.settled_current(pin_code(-STEP_CODE), 0, TRIM_TEMP, vdd)
        low = blocks.settled_current(0, 1, TRIM_TEMP, vdd)
        shifted = blocks.settled_current(0, 0, TRIM_TEMP, vdd, lane_shift=LANE_SHIFT)
        supply_shift = SUPPLY_SHIFT if vdd + SUPPLY_SHIFT <= SUPPLY_HIGHEST + 1e-9 else -SUPPLY_SHIFT
        supplied = blocks.settled_current(0, 0, TRIM_TEMP, vdd + supply_shift)
    print(f"note: fit from blocks.log single points at {TRIM_TEMP:g} C: code 0, +{STEP_CODE} and "
          f"-{STEP_CODE}, the 5 uA range, the pin {LANE_SHIFT} V up and VDDA {supply_shift:+g} V")

    temperatures, ptat_records = sweeps["ptat"]
    _, ctat_records = sweeps["ctat"]
    _, both_records = sweeps["both"]
    return BlockRuns(
        temperatures=temperatures, ptat_volts=ptat_records["ptat_volts"],
        ctat_volts=ctat_records["ctat_volts"], unit_ohms=ptat_records["unit_ohms"],
        iout_ptat=ptat_records["iout"], iout_ctat=ctat_records["iout"], iout_both=both_records["iout"],
        pin_ptat=ptat_records["pin"], pin_ctat=ctat_records["pin"], pin_both=both_records["pin"],
        step_code=STEP_CODE, iout_zero=zero, iout_up=up, iout_down=down, iout_low_range=low,
        pin_volts=pin, lane_shift=LANE_SHIFT, iout_shifted=shifted, vdd=vdd,
        supply_shift=supply_shift, iout_supply_shifted=supplied,
    )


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
    title = (f"Ossira model card fitted at corner {settings['name']}\n"
             "Generated by benches/model.py from block runs of bias_core, output_stage and lane_array; do not edit")
    card.write_text(model_card(parameters, title=title))
    deck = folder / "model_lane.sp"
    deck.write_text(
        "* Fitted model in the lane\n"
        f".include {settings['header']}\n"
        f".include {ROOT / 'model' / 'ossira.spice'}\n"
        f".include {card}\n"
        f".include {ROOT / 'benches' / 'lane.inc'}\n"
        "* Device under test\n"
        f"{DEVICE_UNDER_TEST}\n"
        ".control\n"
        f"pre_osdi {compiled}\n"
        ".endc\n"
        ".end\n"
    )
    return deck


def whole_sweeps(reference, folder, vdd):
    """Sweep the whole reference at every code and range, IOUT by code and range."""
    measured = {}
    for code in CODES:
        for rng, records in transistor_sweeps(reference, folder, code, vdd, {"iout": "i(vlane)"}).items():
            measured[code, rng] = records["iout"]
    return measured


def bench(reference, settings):
    folder = settings["folder"]
    vdd = settings["vdd"]

    # Sweep the whole reference while the block runs are taken
    # The sweeps run in the whole reference's own ngspice process and the block
    # runs in a second one, and neither reads the other, so the bench takes the
    # longer of the two instead of their sum. None of the sweeps enters the fit.
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweeps = pool.submit(whole_sweeps, reference, folder, vdd)
        runs = block_runs(settings)
        measured = sweeps.result()

    # Fit the model from the block runs
    parameters = fit(runs)
    print(f"weight_move_pct = {weight_move_pct(runs):.4f}")
    for name, value in fit_residuals_pct(parameters, runs).items():
        print(f"fit_{name}_pct = {value:.4f}")
    for name in ("a1", "a2", "ln_n", "step_gain", "ratio"):
        print(f"{name} = {parameters[name]:.5f}")

    print(f"note: compared with {len(measured)} sweeps of the whole reference, transistors_*.txt")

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


run(bench, "Model against transistors")
