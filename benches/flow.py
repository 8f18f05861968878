#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py                  Wickfin logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
import argparse
import json
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from wickfin.spice import cpu_minutes, print_figures  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "signoff" / "wickfin.toml"
CORNERS = ("slow", "fast")


def signoff_minutes(name):
    """Sign-off's time-out for one bench of the project's configuration, in minutes."""
    benches = tomllib.loads(CONFIG.read_text()).get("bench", [])
    found = [bench.get("minutes") for bench in benches if bench.get("name") == name]
    if len(found) != 1 or not isinstance(found[0], (int, float)) or found[0] <= 3:
        raise SystemExit(f"{CONFIG.name} gives bench {name} no time-out of over 3 minutes")
    return found[0]


# Three minutes inside sign-off's own time-out, so that a flow that runs long on
# a loaded machine stops with its step named and its logs kept.
TIME_LIMIT_S = (signoff_minutes("flow") - 3) * 60

# Flow outputs under the run folder
DESIGN = Path("asap7") / "wickfin_logic" / "base"
DRC_REPORT = Path("orfs") / "reports" / DESIGN / "5_route_drc.rpt"
ROUTE_METRICS = Path("orfs") / "logs" / DESIGN / "5_2_route.json"
FINAL_METRICS = Path("orfs") / "logs" / DESIGN / "6_report.json"

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)
SETUP_CHECK = re.compile(r"^setup check\n(.*?)^setup check end$", re.M | re.S)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+ [^\n]*?)\.?$")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def metric(text, name, what):
    try:
        value = json.loads(text)[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{name} is {value!r}")
        return value
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{what} unreadable: {error}") from None


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
def drc_violations(report, route_metrics):
    """Violations listed in the router's final report, which its own final count must match."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    boxes = len(re.findall(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+", report, re.M))
    if entries != boxes:
        raise FlowError(f"DRC report garbled: {entries} violations but {boxes} boxes")
    if report.strip() and not entries:
        raise FlowError("DRC report holds text but no violation")

    count = metric(route_metrics, "detailedroute__route__drc_errors", "route metrics")
    if int(count) != entries:
        raise FlowError(f"router counts {count} violations, its report lists {entries}")
    return entries


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def time_unit_ns(report):
    found = re.search(r"^\s*time 1(fs|ps|ns)\s*$", report, re.M)
    if not found:
        raise FlowError("timing report states no time unit")
    return TIME_UNITS_NS[found.group(1)]


def setup_problems(report):
    """check_setup's warnings, each with the pins or clocks it names, from between the report's markers."""
    found = SETUP_CHECK.search(report)
    if not found:
        raise FlowError("timing report holds no setup check")
    problems = []
    for line in found.group(1).splitlines():
        warning = SETUP_WARNING.match(line)
        if warning:
            problems.append([warning.group(1)])
        elif line.startswith(" ") and problems:
            problems[-1].append(line.strip())
        elif line.strip():
            raise FlowError(f"setup check garbled near: {line.strip()}")
    return [f"{head} ({', '.join(names[:6])}{', ...' if len(names) > 6 else ''})" if names else head
            for head, *names in problems]


def worst_slacks(report, corner):
    """Worst setup (max) and hold (min) slack of one corner's report_checks listing, in ns."""
    if not re.match(rf"corner {corner}\n", report):
        raise FlowError(f"timing report is not the {corner} corner's")
    scale = time_unit_ns(report)
    problems = setup_problems(report)
    if problems:
        raise FlowError("timing setup: " + "; ".join(problems))

    worst = {}
    for block in re.split(r"^Startpoint: ", report, flags=re.M)[1:]:
        kind = PATH_TYPE.search(block)
        slack = SLACK.findall(block)
        if not kind or len(slack) != 1:
            raise FlowError(f"timing report garbled near: Startpoint: {block.splitlines()[0]}")
        value = float(slack[0]) * scale
        worst[kind.group(1)] = min(value, worst.get(kind.group(1), value))
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"timing report holds no {kind} path")
    return worst["max"], worst["min"]


# ------------------------------------------------------------------------------
# Design size
# ------------------------------------------------------------------------------
def design_size(final_metrics):
    return {"cells": metric(final_metrics, "finish__design__instance__count__stdcell", "final metrics"),
            "area_um2": metric(final_metrics, "finish__design__instance__area__stdcell", "final metrics"),
            "utilisation_pct": 100 * metric(final_metrics, "finish__design__instance__utilization", "final metrics")}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run_step(folder, step, deadline, limit_s):
    """One step of flow/run.sh, in a process group of its own so that a time-out stops every tool."""
    process = subprocess.Popen(["bash", str(SCRIPT), str(folder), step], cwd=ROOT, start_new_session=True)
    try:
        code = process.wait(timeout=max(deadline - time.monotonic(), 0))
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise FlowError(f"flow not done after {limit_s / 60:.0f} minutes") from None
    if code != 0:
        raise FlowError(f"flow/run.sh {step} exited {code}; logs in {folder}")


def run_flow(folder):
    """Route, then time the route; the minutes taken."""
    start = time.monotonic()
    deadline = start + TIME_LIMIT_S
    run_step(folder, "route", deadline, TIME_LIMIT_S)
    print(f"flow: routed in {(time.monotonic() - start) / 60:.1f} minutes", file=sys.stderr, flush=True)
    run_step(folder, "timing", deadline, TIME_LIMIT_S)
    return (time.monotonic() - start) / 60


def measure(folder):
    figures = {"violations": drc_violations(read(folder / DRC_REPORT), read(folder / ROUTE_METRICS))}
    for corner in CORNERS:
        setup, hold = worst_slacks(read(folder / f"timing_{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(design_size(read(folder / FINAL_METRICS)))
    return figures


def arguments():
    parser = argparse.ArgumentParser(description="Place and route the logic and time it at the slow and fast corners.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/flow"))
    return parser.parse_args()


def main():
    args = arguments()
    folder = Path(args.dir).resolve()
    try:
        print(f"flow: place, route and time the logic in {folder}", file=sys.stderr, flush=True)
        minutes = run_flow(folder)
        figures = measure(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["flow_minutes"] = minutes
    figures["cpu_minutes"] = cpu_minutes()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
