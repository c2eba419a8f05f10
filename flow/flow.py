#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORES = 3
CORNERS = ["slow", "fast"]
ORFS_VARIABLES = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR",
                  "GDS_FINAL_FILE", "KLAYOUT_DRC_FILE"]
TIMING_FIGURES = ["endpoints", "setup_slack", "hold_slack", "max_slew_violations",
                  "max_capacitance_violations", "max_fanout_violations", "antenna_violations"]


class FlowError(Exception):
    pass


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, work, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n"
                        + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def parse_number(text, name, source):
    matches = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{source}: expected one '{name}' line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"{source}: '{name} {matches[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {name} is {matches[0]}, so nothing was timed")
    return value


# ENVIRONMENT
# HOME is replaced and the make variables of a calling make are dropped, so
# the run depends on neither.
def environment(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    clock_arrival = Path(find_tool("signoff")).resolve().parent.parent / "sdc.tcl"
    if not clock_arrival.is_file():
        raise FlowError(f"{clock_arrival} is missing")

    home = work / "home"
    home.mkdir(parents=True)
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(HOME=str(home), FLOW_HOME=flow_home,
               CLOCK_ARRIVAL_TCL=str(clock_arrival), DCO_SEARCH_SDC=str(FLOW / "dco_search.sdc"))
    tools = {name: find_tool(name) for name in ("make", "openroad", "yosys", "klayout")}
    make = [tools["make"], "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
            f"OPENROAD_EXE={tools['openroad']}", f"YOSYS_EXE={tools['yosys']}",
            f"KLAYOUT_CMD={tools['klayout']}"]
    return env, make, tools


def orfs_variables(make, work, env):
    text = run(make + [f"print-{name}" for name in ORFS_VARIABLES], work / "variables.log", work, env)
    found = dict(re.findall(r"^([A-Z_]+): (.*)$", text, re.MULTILINE))
    missing = [name for name in ORFS_VARIABLES if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"ORFS left {', '.join(missing)} empty")
    variables = {name: found[name].split() for name in ORFS_VARIABLES}
    if variables["CORNERS"] != CORNERS:
        raise FlowError(f"the flow's CORNERS are {variables['CORNERS']}, not {CORNERS}")
    return variables


# TIMING AT EACH CORNER
def time_corner(corner, variables, tools, work, env):
    results = variables["RESULTS_DIR"][0]
    for name in ("6_final.odb", "6_final.spef"):
        if not Path(results, name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    corner_env = dict(env, TIMING_RESULTS=results,
                      TIMING_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]))
    log = work / f"timing_{corner}.log"
    text = run([tools["openroad"], "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
               log, work, corner_env)
    for problem in ("[ERROR", " not found"):
        if problem in text:
            raise FlowError(f"{log} reports '{problem.strip()}'")
    figures = {name: parse_number(text, name, log) for name in TIMING_FIGURES}
    if figures["endpoints"] < 1:
        raise FlowError(f"{log}: no timing endpoints")
    return figures


# ROUTING AND LAYOUT CHECKS
def route_violations(variables):
    metrics = Path(variables["LOG_DIR"][0], "5_2_route.json")
    try:
        value = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no routing DRC count in {metrics}: {error}") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics}: routing DRC count {value!r} is not a count")
    return value


# The density rules are left out, since they belong to the filled chip and
# every block short of it fails them.
def layout_violations(variables, tools, work, env):
    gds = variables["GDS_FINAL_FILE"][0]
    if not Path(gds).is_file():
        raise FlowError(f"the flow wrote no {gds}")
    report = work / "drc.lyrdb"
    run([tools["klayout"], "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", variables["KLAYOUT_DRC_FILE"][0]],
        work / "drc.log", work, env)
    try:
        items = ElementTree.parse(report).getroot().find("items")
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"unreadable {report}: {error}") from None
    if items is None:
        raise FlowError(f"{report} has no items section")
    return len(items.findall("item"))


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env, make, tools = environment(work)
    variables = orfs_variables(make, work, env)
    run(make + ["finish"], work / "flow.log", work, env)

    corners = {corner: time_corner(corner, variables, tools, work, env) for corner in CORNERS}
    antenna = {figures["antenna_violations"] for figures in corners.values()}
    if len(antenna) != 1:
        raise FlowError(f"the corners disagree on antenna violations: {sorted(antenna)}")
    electrical = sum(figures[name] for figures in corners.values()
                     for name in ("max_slew_violations", "max_capacitance_violations",
                                  "max_fanout_violations"))
    violations = route_violations(variables) + antenna.pop() + electrical \
        + layout_violations(variables, tools, work, env)

    print(f"setup_slack_ns = {min(f['setup_slack'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in corners.values()):.4f}")
    print(f"violations = {int(violations)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
