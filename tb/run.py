#!/usr/bin/env python3
# Trim register benches in Icarus

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_reg.sv"]
TIMEOUT_S = 300

# Bench top, its file and the one figure it must print
BENCHES = [
    ("trim_reg_tb", ROOT / "tb" / "trim_reg_tb.sv", "failures"),
    ("trim_reg_reset_tb", ROOT / "tb" / "trim_reg_reset_tb.sv", "unknown_outputs"),
]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(folder) if folder else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_tool(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stdout.write(result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def read_figure(output, name):
    """Return the integer of the one line NAME = N in a bench's output."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable figure '{name} = {values[0]}'")
    return int(values[0])


def run_bench(top, source, name, folder):
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
              *map(str, SOURCES), str(source)], folder)

    print(f"logic: running {top}", flush=True)
    output = run_tool(["vvp", "-n", str(image)], folder)
    (folder / f"{top}.log").write_text(output)

    # Echo the bench's own lines, not its figure
    for line in output.splitlines():
        if not FIGURE.match(line):
            print(f"  {line}")
    return read_figure(output, name)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is missing")
            return 1

    folder = work_folder()
    figures = {}
    try:
        for top, source, name in BENCHES:
            figures[name] = run_bench(top, source, name, folder)
    except BenchError as error:
        print(f"logic: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
