# Output unit sizing on the mismatch set

import argparse
import os
import pathlib
import re
import statistics
import subprocess
import sys

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
UNIT_CURRENT = 5e-6
COPIES = 240
VDD = 3.3
DRAIN = 2.0
SEED = 1

# Candidates, W and L in um: today's unit first, then the gate line's window
SIZES = [(18, 8), (24, 20), (26, 20), (28, 20), (14, 16), (20, 20)]
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"


def junctions(width):
    """Drain and source areas and perimeters of a single-finger device, 0.29 um contact strips."""
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return f"ad={area:.2f} as={area:.2f} pd={perimeter:.2f} ps={perimeter:.2f}"


def deck(width, length):
    """A diode unit at 5 uA and 240 copies on its gate, each into its own drain source."""
    sizes = f"W={width} L={length} {junctions(width)}"
    lines = [
        f"* Output unit W={width} L={length} on the mismatch set",
        f".lib {LIBRARY} tt_mm",
        f".option seed={SEED}",
        f"VDD vdd 0 {VDD}",
        f"IREF gate 0 {UNIT_CURRENT}",
        f"XDIODE gate gate vdd vdd {DEVICE} {sizes}",
    ]
    for copy in range(COPIES):
        lines.append(f"XU{copy} d{copy} gate vdd vdd {DEVICE} {sizes}")
        lines.append(f"VD{copy} d{copy} 0 {DRAIN}")
    probe = f"@m.xdiode.m{DEVICE}"
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "set numdgt=8",
        f"print v(gate) {probe}[cgs] {probe}[vth]",
        *(f"print i(vd{copy})" for copy in range(COPIES)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(log):
    """Read the 'name = value' lines of an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def measure(folder, width, length):
    """Run one size and return its row of the table."""
    path = folder / f"unit_w{width}_l{length}.sp"
    path.write_text(deck(width, length))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    found = figures(run.stdout)
    currents = [found.get(f"i(vd{copy})") for copy in range(COPIES)]
    if run.returncode != 0 or None in currents or "v(gate)" not in found:
        raise SystemExit(f"error: unit W={width} L={length} did not simulate; see {path}")
    mean = statistics.fmean(currents)
    sigma_pct = 100 * statistics.stdev(currents) / mean
    cgs = abs(next(value for name, value in found.items() if name.endswith("[cgs]")))
    vth = abs(next(value for name, value in found.items() if name.endswith("[vth]")))
    vsg = VDD - found["v(gate)"]
    return {
        "width": width, "length": length, "area": width * length, "mean_ua": mean * 1e6,
        "sigma_pct": sigma_pct, "lane_sigma_pct": sigma_pct / 2, "cgs_pf": cgs * 1e12,
        "gate_pf": 32 * cgs * 1e12, "vsg": vsg, "overdrive": vsg - vth,
    }


def main():
    parser = argparse.ArgumentParser(description="Output unit current spread against size")
    parser.add_argument("folder", type=pathlib.Path)
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)

    # Print one row a size
    print("W_um L_um area_um2 mean_uA sigma_pct lane_sigma_pct Cgs_pF gate_32_pF VSG_V Vov_V")
    for width, length in SIZES:
        row = measure(folder, width, length)
        print(
            f"{row['width']} {row['length']} {row['area']} {row['mean_ua']:.4f} {row['sigma_pct']:.4f} "
            f"{row['lane_sigma_pct']:.4f} {row['cgs_pf']:.4f} {row['gate_pf']:.2f} {row['vsg']:.4f} "
            f"{row['overdrive']:.4f}",
            flush=True,
        )


if __name__ == "__main__":
    sys.exit(main())
