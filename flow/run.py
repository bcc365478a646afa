#!/usr/bin/env python3
# tonslope sequencer flow

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
TOOLS = ["make", "yosys", "openroad"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMING_LINE = re.compile(rf"^flow: (\w+) (\w+) ({NUMBER})$")
TOTAL_LINE = re.compile(rf"^flow: (\w+) ({NUMBER})$")
TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns"]
TOTAL_FIGURES = ["antenna_violations", "cell_count", "cell_area_um2", "core_area_um2"]

# lines of the router's DRC report
MARKER_START = re.compile(r"^violation type: \S.*$")
MARKER_DETAIL = re.compile(r"^\s+(srcs:.*|congestion information:.*|comment:.*)$")
MARKER_BOX = re.compile(
    rf"^\s+bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+$")


# passes of the detailed router in its log
PASS_START = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.$")
PASS_END = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class FlowError(Exception):
    pass


def parse_timing(text):
    """Worst setup and hold slack over the corners, and the totals."""
    slacks = {}
    totals = {}
    for line in text.splitlines():
        if not line.startswith("flow:"):
            continue
        match = TIMING_LINE.match(line)
        if match and match.group(1) in CORNERS and match.group(2) in TIMING_FIGURES:
            key = (match.group(1), match.group(2))
            if key in slacks:
                raise FlowError(f"timing: {key[0]} {key[1]} is printed twice")
            slacks[key] = float(match.group(3))
            continue
        match = TOTAL_LINE.match(line)
        if match and match.group(1) in TOTAL_FIGURES:
            if match.group(1) in totals:
                raise FlowError(f"timing: {match.group(1)} is printed twice")
            totals[match.group(1)] = float(match.group(2))
            continue
        raise FlowError(f"timing: unreadable line '{line}'")

    missing = [f"{corner} {figure}" for corner in CORNERS for figure in TIMING_FIGURES
               if (corner, figure) not in slacks]
    missing += [figure for figure in TOTAL_FIGURES if figure not in totals]
    if missing:
        raise FlowError("timing: no figure for " + ", ".join(missing))

    figures = dict(totals)
    for figure in TIMING_FIGURES:
        figures[figure] = min(slacks[(corner, figure)] for corner in CORNERS)
        for corner in CORNERS:
            figures[f"{figure[:-3]}_{corner}_ns"] = slacks[(corner, figure)]
    for figure in ["antenna_violations", "cell_count"]:
        if figures[figure] != int(figures[figure]) or figures[figure] < 0:
            raise FlowError(f"timing: {figure} is not a count")
        figures[figure] = int(figures[figure])
    return figures


def count_markers(text):
    """Markers in the detailed router's DRC report, each with its box."""
    markers = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if MARKER_START.match(line):
            if boxes != markers:
                raise FlowError("drc report: a marker has no box")
            markers += 1
        elif MARKER_BOX.match(line):
            if boxes != markers - 1:
                raise FlowError("drc report: a box with no marker")
            boxes += 1
        elif MARKER_DETAIL.match(line):
            if markers == 0:
                raise FlowError("drc report: a detail with no marker")
        else:
            raise FlowError(f"drc report: unreadable line '{line}'")
    if boxes != markers:
        raise FlowError("drc report: a marker has no box")
    return markers


def router_passes(text):
    """Violations left after each pass of the detailed router, in the order of its log."""
    left = []
    started = False
    for line in text.splitlines():
        start = PASS_START.match(line)
        if start:
            if started:
                raise FlowError(f"route log: pass {len(left)} has no violation count")
            if int(start.group(1)) != len(left):
                raise FlowError(f"route log: pass {start.group(1)} follows {len(left)} passes")
            started = True
            continue
        end = PASS_END.match(line)
        if end:
            if not started:
                raise FlowError("route log: a violation count outside a pass")
            left.append(int(end.group(1)))
            started = False
    if started:
        raise FlowError(f"route log: pass {len(left)} has no violation count")
    if not left:
        raise FlowError("route log: no pass of the detailed router")
    return left


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, env=None):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(str(part) for part in command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"'{command[0]} {command[-1]}' exited with {result.returncode}, see {log}")


def parse_settings(text, names):
    """Values of the flow's print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow's Makefile gave no " + ", ".join(missing))
    return values


def flow_settings(make, names, log):
    """Ask the flow's Makefile for its own settings."""
    output = subprocess.run(make + [f"print-{name}" for name in names], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(log, "a") as handle:
        handle.write(output.stdout + output.stderr)
    if output.returncode != 0:
        raise FlowError(f"the flow's Makefile did not print its settings, see {log}")
    return parse_settings(output.stdout, names)


def main():
    # check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not installed: " + ", ".join(missing))
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME '{flow_home}' holds no ORFS Makefile")

    # start from an empty work folder, outside the sources
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    cores = os.environ.get("FLOW_CORES", "1")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    # run the stages
    cpu_start = child_cpu_seconds()
    wall_start = time.monotonic()
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run(make + [stage], log)
    flow_cpu = child_cpu_seconds() - cpu_start
    print(f"flow: stages took {flow_cpu:.1f} s of CPU, {time.monotonic() - wall_start:.0f} s of wall time",
          flush=True)

    # time the final database at both corners
    settings = flow_settings(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES",
                                     "FAST_LIB_FILES", "RCX_RULES"], log)
    results = Path(settings["RESULTS_DIR"])
    reports = Path(settings["REPORTS_DIR"])
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    print("flow: timing 6_final.odb at the slow and fast corners", flush=True)
    environment = dict(os.environ, FLOW_ODB=str(odb), FLOW_SDC=settings["SDC_FILE"],
                       FLOW_SLOW_LIBS=settings["SLOW_LIB_FILES"],
                       FLOW_FAST_LIBS=settings["FAST_LIB_FILES"],
                       FLOW_RCX_RULES=settings["RCX_RULES"], FLOW_OUT=str(work))
    timing_log = work / "timing.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], timing_log,
        env=environment)
    timing_lines = [line for line in timing_log.read_text().splitlines()
                    if line.startswith("flow:")]
    figures = parse_timing("\n".join(timing_lines))
    markers = count_markers(read_report(reports / "5_route_drc.rpt"))
    passes = router_passes(read_report(Path(settings["LOG_DIR"]) / "5_2_route.log"))
    total_cpu = child_cpu_seconds() - cpu_start

    # print the figures
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {figures[f'setup_slack_{corner}_ns']:.4f} ns,"
              f" hold slack {figures[f'hold_slack_{corner}_ns']:.4f} ns")
    print(f"flow: {markers} router DRC markers, {figures['antenna_violations']} antenna violations")
    print(f"flow: the detailed router left {', '.join(str(count) for count in passes)} violations "
          f"after its passes")
    print(f"route_violations = {markers + figures['antenna_violations']}")
    print(f"route_passes = {len(passes)}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"cpu_s = {total_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
