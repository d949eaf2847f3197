#!/usr/bin/env python3
"""OpenROAD flow of the control logic, with its figures as 'name = number' lines."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
BUILD = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


# Report parsing

def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def corner_slacks(text, corner):
    """Setup and hold slack from a report that corner.tcl wrote for one corner."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"corner report: the first line is not 'corner {corner}'")
    found = {}
    for line in lines[1:]:
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"corner report of {corner}: unexpected line '{line}'")
        side, value = match.groups()
        if side in found:
            raise FlowError(f"corner report of {corner}: two lines of {side} slack")
        found[side] = number(value, f"{side} slack at {corner}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"corner report of {corner}: no {side} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst(per_corner):
    """The least setup and hold slack over every corner of the flow."""
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return {check: min(per_corner[corner][check] for corner in CORNERS)
            for check in ("setup", "hold")}


def metric(path, key):
    """One number from an ORFS metrics file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(path):
    value = metric(path, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {value} is not a count of violations")
    return int(value)


def orfs_variables(text, names):
    """Values of ORFS variables from the output of make print-NAME."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS did not give {name}")
    return values


# Runs

def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=BUILD, env=env, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set; it must name ORFS's flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]

    # yosys-abc writes its scratch files under TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")

    # Every run starts afresh, so no figure comes from an older layout.
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    run(make, BUILD / "make.log", env)

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    run(make + [f"print-{name}" for name in names], BUILD / "variables.log", env)
    orfs = orfs_variables((BUILD / "variables.log").read_text(), names)
    results = Path(orfs["RESULTS_DIR"])
    logs = Path(orfs["LOG_DIR"])
    reports = Path(orfs["REPORTS_DIR"])

    # Each corner in a session of its own
    slacks = {}
    for corner in CORNERS:
        report = reports / f"corner_{corner}.rpt"
        corner_env = dict(env,
                          CTRL_CORNER=corner,
                          CTRL_LIB_FILES=orfs[f"{corner.upper()}_LIB_FILES"],
                          CTRL_ODB=str(results / "6_final.odb"),
                          CTRL_SPEF=str(results / "6_final.spef"),
                          CTRL_SDC_FILE=str(SDC),
                          CTRL_REPORT=str(report),
                          CTRL_PATHS=str(reports / f"corner_{corner}_paths.rpt"))
        report.unlink(missing_ok=True)
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(CORNER_SCRIPT)],
            logs / f"corner_{corner}.log", corner_env)
        if not report.is_file():
            raise FlowError(f"{report} is missing")
        slacks[corner] = corner_slacks(report.read_text(), corner)
    least = worst(slacks)

    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = f"{slacks[corner]['setup']:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{slacks[corner]['hold']:.4f}"
    figures["setup_slack_ns"] = f"{least['setup']:.4f}"
    figures["hold_slack_ns"] = f"{least['hold']:.4f}"
    figures["route_violations"] = str(route_violations(logs / "5_2_route.json"))
    final = logs / "6_report.json"
    figures["area_um2"] = f"{metric(final, 'finish__design__instance__area__stdcell'):.2f}"
    figures["core_area_um2"] = f"{metric(final, 'finish__design__core__area'):.2f}"
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
