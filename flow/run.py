#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the self-test controller and prints its routed slacks and route violations."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
REPORT_TCL = FLOW / "report.tcl"

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
VARIABLES = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "VERILOG_FILES", "CORNERS",
             "SLOW_LIB_FILES", "FAST_LIB_FILES")


class FlowError(Exception):
    pass


def read_slacks(text, source):
    """Setup and hold slack from the lines of report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        if not match:
            raise FlowError(f"{source}: unreadable line {line!r}")
        side, value = match.groups()
        if side in found:
            raise FlowError(f"{source}: worst slack {side} is given twice")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{source}: no worst slack {side}")
    return found["max"], found["min"]


def read_route_violations(text, source):
    """The detailed router's last violation count, which must be followed by its closing message."""
    count = None
    finished = False
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not match:
                raise FlowError(f"{source}: unreadable line {line.strip()!r}")
            count = int(match.group(1))
            finished = False
        elif "[INFO DRT-0198] Complete detail routing." in line:
            finished = True
    if count is None:
        raise FlowError(f"{source}: no violation count of the detailed router")
    if not finished:
        raise FlowError(f"{source}: the log ends before detailed routing completed")
    return count


def read_variables(text):
    """Lines 'NAME: value' from the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in VARIABLES:
            values[name] = value.strip()
    missing = [name for name in VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def read_file(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}")


def work_dir():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"


def require_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return Path(flow_home)


def run_logged(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
    if result.returncode != 0:
        tail = read_file(log).splitlines()[-25:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}:\n" + "\n".join(tail))


def run_flow(work):
    flow_home = require_tools()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}"]

    query = subprocess.run(make + ["-s"] + [f"print-{name}" for name in VARIABLES],
                           capture_output=True, text=True)
    if query.returncode != 0:
        raise FlowError(f"the flow's variables can't be read:\n{query.stderr.strip()}")
    variables = read_variables(query.stdout)
    if variables["CORNERS"].split() != list(CORNERS):
        raise FlowError(f"the flow's corners are {variables['CORNERS']!r}, not {' '.join(CORNERS)}")
    for source in variables["VERILOG_FILES"].split():
        if not Path(source).is_file():
            raise FlowError(f"missing RTL: {source}")

    run_logged(make + ["finish"], orfs / "flow.log")

    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    figures = {}
    for corner in CORNERS:
        env = dict(os.environ, HACSA_LIBS=variables[f"{corner.upper()}_LIB_FILES"],
                   HACSA_RESULTS=str(results), HACSA_SDC=str(SDC))
        report = reports / f"hacsa_timing_{corner}.rpt"
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(REPORT_TCL)], report, env)
        setup, hold = read_slacks(read_file(report), report)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    figures["route_violations"] = read_route_violations(read_file(route_log), route_log)
    return figures


def main():
    work = work_dir()
    try:
        figures = run_flow(work)
    except FlowError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "route_violations"):
        print(f"{name} = {figures[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {usage.ru_utime + usage.ru_stime:.0f} s, in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
