#!/usr/bin/env python3
# ==============================================================================
# flow.py  posy_search through the ihp-sg13g2 OpenROAD flow
# ==============================================================================

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/posy_search.sdc"
TIMING = ROOT / "flow/timing.tcl"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2", "die_area_um2")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def figures(text, names, source):
    """The value of each named 'name = number' line, which must appear once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"{source}: {len(values)} lines of {name}, one expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise FlowError(f"{source}: {name} = {values[0]} is no finite number")
    return found


def route_violations(log, report, source):
    """Violations left by the detailed router, from its log and its DRC report."""
    end = log.find("Complete detail routing")
    if end < 0:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (.*)$", log[:end], re.M)
    if not counts:
        raise FlowError(f"{source}: no violation count before the end of detailed routing")
    last = re.fullmatch(r"(\d+)\.", counts[-1].strip())
    if not last:
        raise FlowError(f"{source}: the last violation count reads '{counts[-1].strip()}'")
    if report is None:
        raise FlowError(f"{source}: the router's DRC report is missing")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(last[1]):
        raise FlowError(f"{source}: the log counts {last[1]} violations and the DRC report lists {listed}")
    return int(last[1])


def worst(by_corner, name):
    return min(values[name] for values in by_corner.values())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def orfs_command(run, sdc, *targets):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}"]
    if sdc != SDC:
        command += [f"SDC_FILE={sdc}", f"POSY_SDC={sdc}"]
    return command + list(targets)


def flow_variables(run, sdc, names):
    output = subprocess.run(orfs_command(run, sdc, *(f"print-{name}" for name in names)) + ["-s"],
                            cwd=run, capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {output.stderr.strip()}")
    values = dict(re.findall(r"^(\w+): (.*)$", output.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return {name: values[name].strip() for name in names}


def run_logged(command, log, cwd, env):
    with open(log, "w") as file:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=file, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(command[:2])} ended with status {status}, see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="run folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--sdc", type=Path, default=SDC, help="constraints for the flow and the timing")
    parser.add_argument("--timing-only", action="store_true", help="time the routed result already in the run folder")
    args = parser.parse_args()

    if args.run is None:
        args.run = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    run = args.run.resolve()
    sdc = args.sdc.resolve()
    run.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))

    # Flow
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = flow_variables(run, sdc, names)
    if not args.timing_only:
        for folder in FLOW_FOLDERS:
            shutil.rmtree(run / folder, ignore_errors=True)
        run_logged(orfs_command(run, sdc), run / "flow.log", run, env)
    results = Path(paths["RESULTS_DIR"])

    # Routing
    route_log = Path(paths["LOG_DIR"]) / "5_2_route.log"
    drc_report = Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"
    if not route_log.exists():
        raise FlowError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text(errors="replace"),
                                  drc_report.read_text(errors="replace") if drc_report.exists() else None,
                                  str(route_log))

    # Timing, one corner a session
    by_corner = {}
    for corner in CORNERS:
        liberty = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner}: one Liberty file expected, the flow has {len(liberty)}")
        timing_env = dict(env, POSY_CORNER=corner, POSY_LIBERTY=liberty[0], POSY_SDC=str(sdc),
                          POSY_ODB=str(results / "6_final.odb"), POSY_SPEF=str(results / "6_final.spef"))
        log = run / f"timing_{corner}.log"
        text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], log, run, timing_env)
        by_corner[corner] = figures(text, TIMING_FIGURES, str(log))

    slow = by_corner[CORNERS[0]]
    for corner, values in by_corner.items():
        for name in ("setup_slack_ns", "hold_slack_ns"):
            print(f"{name[:-3]}_{corner}_ns = {values[name]:.4f}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold_slack_ns'):.4f}")
    print(f"violations = {violations}")
    print(f"area_um2 = {slow['die_area_um2']:.1f}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"cells = {int(slow['cells'])}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
