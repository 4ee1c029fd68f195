"""Routed-block bench of the trim controller (rtl/pievfc_trim.sv): the command bench trim_flow.

Runs flow/run.sh, which takes the RTL through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2)
to a routed block in build/flow/orfs, afresh each time, then OpenSTA (sta) on the routed netlist with
the flow's own OpenRCX extraction (6_final.spef) at the slow (1.08 V, 125 C) and the fast (1.32 V,
-40 C) Liberty, one corner a session, with the committed SDC and a 5% derate (flow/sta.tcl).
Prints, as 'name = number':
  setup_slack_ns     worst slack of setup, recovery and max_delay checks over both corners
  hold_slack_ns      worst slack of hold and removal checks over both corners
  route_violations   the detailed router's violations (its report, checked against its log)
  cells, cell_area_um2, die_area_um2, utilisation_pct   the routed block (fillers left out)
and each corner's slacks, the electrical violations and the flow's wall and core seconds.
A step that fails or times out, a missing file, report or figure, or a line that a parser does not
know is an error (exit 1), never a figure."""

import argparse
import fcntl
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
RUN = os.path.join(FLOW, "run.sh")
STA_TCL = os.path.join(FLOW, "sta.tcl")
SDC = os.path.join(FLOW, "pievfc_trim.sdc")
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("ihp-sg13g2", "pievfc_trim", "base")
# corner -> the platform's Liberty (the views that the flow repaired with, and that signoff reads)
CORNERS = (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"), ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"))
FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300
# a worst slack beyond this is OpenSTA's 'no path', not a slack
NO_PATH_NS = 1e6


class BenchError(Exception):
    pass


# ---- the detailed router's report and log ----

DRC_HEADER = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs:.*|comment:.*|bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)


def read_drc_report(text):
    """Violations in a detailed router's report (-output_drc): one 'violation type:' line each, then
    its srcs, comment and bbox lines. Empty when clean. Any other line is an error."""
    count, in_block = 0, False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            count, in_block = count + 1, True
        elif in_block and DRC_DETAIL.match(line):
            continue
        else:
            raise BenchError(f"route DRC report line {number} is not understood: {line[:80]!r}")
    return count


def read_route_log(text):
    """The violation count of the detailed router's last iteration, from its log."""
    found = ROUTE_COUNT.findall(text)
    if not found:
        raise BenchError("the route log has no 'Number of violations' line")
    if "Complete detail routing" not in text:
        raise BenchError("the route log does not reach 'Complete detail routing'")
    return int(found[-1])


def route_violations(report_text, log_text):
    counted, logged = read_drc_report(report_text), read_route_log(log_text)
    if counted != logged:
        raise BenchError(f"the route DRC report lists {counted} violations, its log says {logged}")
    return counted


# ---- the flow's final metrics ----

METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
    "core_area_um2": "finish__design__core__area",
    "filler_cells": "finish__design__instance__count__class:fill_cell",
}


def read_metrics(text):
    """Cell count and areas from the flow's 6_report.json; fillers are counted apart by the flow."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"6_report.json is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise BenchError("6_report.json holds no metrics")
    found = {}
    for name, key in METRICS.items():
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"6_report.json has no number for {key}")
        found[name] = value
    if found["cells"] < 1 or found["die_area_um2"] <= 0 or found["core_area_um2"] <= 0:
        raise BenchError("6_report.json gives an empty block")
    return found


# ---- OpenSTA ----

STA_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "unannotated_drivers", "floating_drivers",
            "max_slew_violations", "max_cap_violations", "max_fanout_violations", "cells", "cell_area_um2")


def read_sta_output(text, corner):
    """The 'TRIM_STA name value' lines of flow/sta.tcl at one corner, as a dict of numbers."""
    if not re.search(r"(?m)^TRIM_STA end$", text):
        raise BenchError(f"sta at {corner} did not reach its end")
    found = {}
    for name, value in re.findall(r"(?m)^TRIM_STA (\w+) ?(.*)$", text):
        if name in ("end", "check_setup_follows", "check_setup_ends", "unannotated"):
            continue
        if name not in STA_KEYS:
            raise BenchError(f"sta at {corner} printed an unknown figure {name}")
        if name in found:
            raise BenchError(f"sta at {corner} printed {name} twice")
        found[name] = value.strip()
    missing = [name for name in STA_KEYS if name not in found]
    if missing:
        raise BenchError(f"sta at {corner} printed no {', '.join(missing)}")
    if found.pop("corner") != corner:
        raise BenchError(f"sta was run for {corner} but timed another corner")
    values = {}
    for name, word in found.items():
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"sta at {corner}: {name} is {word!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"sta at {corner}: {name} is {word}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= NO_PATH_NS:
            raise BenchError(f"sta at {corner} timed no path for {name}")
    block = re.search(r"(?ms)^TRIM_STA check_setup_follows$\n(.*?)^TRIM_STA check_setup_ends$", text)
    if not block:
        raise BenchError(f"sta at {corner} printed no check_setup section")
    if block[1].strip():
        raise BenchError(f"check_setup at {corner} is not clean: {block[1].strip().splitlines()[0]}")
    if values["unannotated_drivers"]:
        raise BenchError(f"{values['unannotated_drivers']:.0f} loaded drivers at {corner} have no routed parasitics")
    return values


# ---- running ----

def run(command, log, timeout, env=None, cwd=ROOT):
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(command[0])} timed out after {timeout} s; see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {done.returncode}; see {log}")
    with open(log) as handle:
        return handle.read()


def need(path, what):
    if not os.path.isfile(path) or (not path.endswith(".rpt") and os.path.getsize(path) == 0):
        raise BenchError(f"the flow left no {what} ({path})")
    return path


def read(path, what):
    with open(need(path, what), errors="replace") as handle:
        return handle.read()


def run_flow(work, folder):
    """flow/run.sh into work/orfs; returns (wall seconds, core seconds of the flow's processes)."""
    env = dict(os.environ, TRIM_FLOW_WORK=os.path.join(work, "orfs"), TRIM_FLOW_LOCKED="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run([RUN], os.path.join(folder, "flow.log"), FLOW_TIMEOUT_S, env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, core


def time_corner(corner, lib, results, folder):
    env = dict(os.environ, TRIM_STA_CORNER=corner, TRIM_STA_LIB=lib, TRIM_STA_SDC=SDC, TRIM_STA_REPORTS=folder,
               TRIM_STA_NETLIST=os.path.join(results, "6_final.v"), TRIM_STA_SPEF=os.path.join(results, "6_final.spef"))
    text = run(["sta", "-no_splash", "-exit", STA_TCL], os.path.join(folder, f"sta_{corner}.log"), STA_TIMEOUT_S, env)
    return read_sta_output(text, corner)


def bench(work, folder, flow_home):
    wall, core = run_flow(work, folder)
    orfs = os.path.join(work, "orfs")
    results = os.path.join(orfs, "results", STAGE)
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        need(os.path.join(results, name), name)
    violations = route_violations(read(os.path.join(orfs, "reports", STAGE, "5_route_drc.rpt"), "route DRC report"),
                                  read(os.path.join(orfs, "logs", STAGE, "5_2_route.log"), "route log"))
    metrics = read_metrics(read(os.path.join(orfs, "logs", STAGE, "6_report.json"), "final metrics"))
    timed = {}
    for corner, lib_name in CORNERS:
        lib = os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", lib_name)
        if not os.path.isfile(lib):
            raise BenchError(f"missing Liberty {lib}")
        timed[corner] = time_corner(corner, lib, results, folder)
        # the timed netlist is the block that the flow counted
        if timed[corner]["cells"] != metrics["cells"]:
            raise BenchError(f"sta at {corner} read {timed[corner]['cells']:.0f} cells, the flow counted {metrics['cells']:.0f}")
        if abs(timed[corner]["cell_area_um2"] - metrics["cell_area_um2"]) > 0.01 * metrics["cell_area_um2"]:
            raise BenchError(f"sta at {corner} found {timed[corner]['cell_area_um2']:.1f} um2 of cells, the flow {metrics['cell_area_um2']:.1f}")
    return wall, core, violations, metrics, timed


def figures(wall, core, violations, metrics, timed):
    lines = [
        ("setup_slack_ns", f"{min(one['setup_slack_ns'] for one in timed.values()):.4f}"),
        ("hold_slack_ns", f"{min(one['hold_slack_ns'] for one in timed.values()):.4f}"),
        ("route_violations", f"{violations}"),
        ("cells", f"{metrics['cells']:.0f}"),
        ("cell_area_um2", f"{metrics['cell_area_um2']:.1f}"),
        ("die_area_um2", f"{metrics['die_area_um2']:.1f}"),
        ("utilisation_pct", f"{100 * metrics['cell_area_um2'] / metrics['core_area_um2']:.1f}"),
    ]
    for corner, one in timed.items():
        lines += [(f"setup_slack_{corner}_ns", f"{one['setup_slack_ns']:.4f}"),
                  (f"hold_slack_{corner}_ns", f"{one['hold_slack_ns']:.4f}")]
    for kind in ("max_slew", "max_cap", "max_fanout"):
        lines.append((f"{kind}_violations", f"{max(one[kind + '_violations'] for one in timed.values()):.0f}"))
    lines += [("flow_wall_s", f"{wall:.0f}"), ("flow_core_s", f"{core:.0f}")]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for logs and paths (default $SIGNOFF_DIR)")
    parser.add_argument("--work", default=WORK, help="the flow's folder (default build/flow)")
    args = parser.parse_args(argv)
    if not args.dir:
        raise BenchError("no work folder: set SIGNOFF_DIR or give --dir")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise BenchError("FLOW_HOME is not set to the OpenROAD-flow-scripts flow folder")
    folder, work = os.path.abspath(args.dir), os.path.abspath(args.work)
    os.makedirs(folder, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    # one flow at a time in build/flow: run.sh empties it, and sta reads it afterwards
    with open(os.path.join(work, ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = bench(work, folder, flow_home)
    for name, value in figures(*result):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"trim_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
