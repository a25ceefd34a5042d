#!/usr/bin/env python3
# Trim register through OpenROAD-flow-scripts

import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORES = 2
FLOW_TIMEOUT_S = 1200
TOOL_TIMEOUT_S = 300

CORNERS = ("slow", "fast")

STAGE = re.compile(r"^Running (\S+), stage (\S+)$")
FIGURE = re.compile(r"^figure (\w+) (\S+)$")
LIBERTY = re.compile(r"^export (SLOW|FAST)_LIB_FILES = \$\(SC_HD_LIB\)/(\S+\.lib)$")


class FlowError(Exception):
    pass


def required_folder(variable):
    value = os.environ.get(variable)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"${variable} is not set to a folder")
    return pathlib.Path(value)


def required_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def run_flow(flow_home):
    WORK.mkdir(parents=True)
    log_path = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    print("flow: running OpenROAD-flow-scripts, log in build/flow/flow.log", flush=True)

    # Stream the log and name each stage as it starts
    # The flow runs in its own process group, so that a time-out ends its
    # tools along with make.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
        timer = threading.Timer(FLOW_TIMEOUT_S, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                match = STAGE.match(line.strip())
                if match:
                    print(f"flow: stage {match.group(2)}", flush=True)
            status = process.wait()
        finally:
            timer.cancel()
    if status != 0:
        print("\n".join(log_path.read_text().splitlines()[-20:]))
        raise FlowError(f"the flow exited with {status}, or ran past {FLOW_TIMEOUT_S} s")


def run_openroad(script, environment, log_name):
    """Run one OpenROAD script and return the figures it prints."""
    command = ["openroad", "-no_init", "-threads", str(CORES), "-exit", str(script)]
    try:
        result = subprocess.run(command, env={**os.environ, **environment}, capture_output=True,
                                text=True, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{script.name} ran past {TOOL_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (WORK / log_name).write_text(output)
    if result.returncode != 0 or re.search(r"^\[ERROR", output, re.MULTILINE):
        print("\n".join(output.splitlines()[-20:]))
        raise FlowError(f"{script.name} failed, log in build/flow/{log_name}")

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise FlowError(f"{script.name} printed {name} twice")
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise FlowError(f"{script.name} printed an unreadable {name}: {value}") from error
    return figures


def corner_liberty(liberty_folder):
    """Return the Liberty file of each corner that the flow's settings name."""
    files = {}
    for line in required_file(FLOW / "config.mk").read_text().splitlines():
        match = LIBERTY.match(line.strip())
        if match:
            files[match.group(1).lower()] = required_file(liberty_folder / match.group(2))
    if sorted(files) != sorted(CORNERS):
        raise FlowError("config.mk names no single Liberty file for each of slow and fast")
    return files


def take(figures, name, script):
    if name not in figures:
        raise FlowError(f"{script} printed no {name}")
    return figures[name]


def count_markers(report):
    """Count the violations in a detailed router DRC report."""
    text = required_file(report).read_text()
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if markers == 0 and text.strip():
        raise FlowError(f"{report.name} holds no violation entry but is not empty")
    return markers


def check_route(results, reports):
    figures = run_openroad(FLOW / "route_check.tcl", {
        "FLOW_ODB": str(required_file(results / "6_final.odb")),
        "FLOW_DRC_REPORT": str(WORK / "final_drc.rpt"),
        "FLOW_ANTENNA_REPORT": str(WORK / "final_antenna.rpt"),
    }, "route_check.log")
    final_markers = take(figures, "drc_markers", "route_check.tcl")
    if count_markers(WORK / "final_drc.rpt") != final_markers:
        raise FlowError("the final DRC report and the database disagree on the markers")

    # Take the larger count of the router's last pass and the final check
    route_markers = count_markers(reports / "5_route_drc.rpt")
    markers = max(route_markers, final_markers)
    antennas = take(figures, "antenna_nets", "route_check.tcl")
    unrouted = take(figures, "unrouted_nets", "route_check.tcl")
    print(f"flow: {route_markers:.0f} DRC markers after routing, {final_markers:.0f} on the final "
          f"layout, {antennas:.0f} antenna nets, {unrouted:.0f} unrouted nets", flush=True)
    return int(markers + antennas + unrouted)


def time_corner(corner, results, liberty):
    figures = run_openroad(FLOW / "sta.tcl", {
        "FLOW_ODB": str(required_file(results / "6_final.odb")),
        "FLOW_SPEF": str(required_file(results / "6_final.spef")),
        "FLOW_SDC": str(required_file(FLOW / "constraint.sdc")),
        "FLOW_LIBERTY": str(liberty),
    }, f"sta_{corner}.log")
    if take(figures, "unchecked_lines", "sta.tcl") != 0:
        raise FlowError(f"check_setup reports unchecked paths at {corner}, see "
                        f"build/flow/sta_{corner}.log")
    setup = take(figures, "setup_ns", "sta.tcl")
    hold = take(figures, "hold_ns", "sta.tcl")
    print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns",
          flush=True)
    return min(setup, hold)


def main():
    try:
        for tool in ("make", "openroad", "yosys", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is missing")
        flow_home = required_folder("FLOW_HOME")
        pdk_root = required_folder("PDK_ROOT")
        liberty = corner_liberty(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib")

        # Start from an empty work folder
        if WORK.exists():
            shutil.rmtree(WORK)
        run_flow(flow_home)

        results = WORK / "results" / "sky130hd" / "trim_reg" / "base"
        reports = WORK / "reports" / "sky130hd" / "trim_reg" / "base"
        violations = check_route(results, reports)
        slack = {corner: time_corner(corner, results, liberty[corner]) for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
