#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py                  Wickfin logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
import argparse
import hashlib
import io
import json
import os
import re
import signal
import subprocess
import sys
import tarfile
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 45 * 60
PLATFORM = "asap7"
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")

# Flow outputs under the run folder
DESIGN = Path("asap7") / "wickfin_logic" / "base"
DRC_REPORT = Path("orfs") / "reports" / DESIGN / "5_route_drc.rpt"
ROUTE_METRICS = Path("orfs") / "logs" / DESIGN / "5_2_route.json"
FINAL_METRICS = Path("orfs") / "logs" / DESIGN / "6_report.json"

# Routed result that the timing step and the bench read
ROUTE_FILES = (Path("orfs") / "results" / DESIGN / "6_final.odb",
               Path("orfs") / "results" / DESIGN / "6_final.spef",
               Path("orfs") / "reports" / DESIGN / "final_routing.webp.png",
               DRC_REPORT, ROUTE_METRICS, FINAL_METRICS)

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
# Route cache
# ------------------------------------------------------------------------------
def tree_files(top, skip=()):
    """Files under top, without compiled Python and without the names in skip."""
    top = Path(top)
    if top.is_file():
        return [top]
    if not top.is_dir():
        raise FlowError(f"route input {top} is missing")
    return sorted(path for path in top.rglob("*") if path.is_file() and path.name not in skip
                  and "__pycache__" not in path.relative_to(top).parts)


def tool_version(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"no version from {command[0]}: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise FlowError(f"no version from {command[0]}: exit {result.returncode}")
    return result.stdout.strip()


def tool_versions(flow_home):
    tools = Path(flow_home).parent / "tools" / "install"
    return [tool_version([str(tools / "OpenROAD" / "bin" / "openroad"), "-version"]),
            tool_version([str(tools / "yosys" / "bin" / "yosys"), "-V"])]


def route_key(root, flow_home, versions):
    """Hash of every input that placement and routing read: RTL, the flow folder
    except the timing script, the port budget helper, the stock flow and its
    platform, and the tool versions. Paths count relative to their tree, so a
    copy of the project keys the same. The core count is left out, because a
    route made with any count is a valid route of the same inputs."""
    digest = hashlib.sha256()
    groups = [("project", Path(root), ["rtl", "flow"]),
              ("flow_home", Path(flow_home), ["Makefile", "scripts", "util", f"platforms/{PLATFORM}"]),
              ("signoff", SIGNOFF_SDC.parent, [SIGNOFF_SDC.name])]
    for label, top, parts in groups:
        for part in parts:
            for path in tree_files(top / part, skip={"timing.tcl"} if part == "flow" else ()):
                data = path.read_bytes()
                digest.update(f"{label}:{path.relative_to(top)}:{len(data)}\n".encode())
                digest.update(data)
    for version in versions:
        digest.update(f"version:{version}\n".encode())
    return digest.hexdigest()


def cache_folder():
    value = os.environ.get("WICKFIN_CACHE")
    if not value:
        return None
    if not os.path.isabs(value):
        raise FlowError(f"WICKFIN_CACHE must be an absolute path, not {value}")
    return Path(value)


def restore_route(cache, key, folder):
    """Unpack a stored route into the run folder; the reason it can't be used, or None."""
    entry = cache / f"{key}.tar"
    if not entry.exists():
        return "no entry"
    try:
        with tarfile.open(entry) as archive:
            manifest = json.loads(archive.extractfile("manifest.json").read())
            if manifest.get("key") != key or set(manifest["files"]) != {str(path) for path in ROUTE_FILES}:
                return "entry does not match its key"
            contents = {}
            for name, digest in manifest["files"].items():
                data = archive.extractfile(name).read()
                if hashlib.sha256(data).hexdigest() != digest:
                    return f"{name} does not match its hash"
                contents[name] = data
    except (OSError, tarfile.TarError, KeyError, AttributeError, TypeError, ValueError) as error:
        return f"entry unreadable: {error}"

    clear_folder(folder)
    for name, data in contents.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes(data)
    return None


def store_route(cache, key, folder):
    """Add the routed result under its key. It is written under a temporary
    name and renamed, so a bench running beside this one never reads half an
    entry, and the last of two equal writes wins."""
    cache.mkdir(parents=True, exist_ok=True)
    manifest = {"key": key, "files": {}}
    handle, temporary = tempfile.mkstemp(prefix=f".{key[:16]}.", suffix=".tar", dir=cache)
    try:
        with os.fdopen(handle, "wb") as stream, tarfile.open(fileobj=stream, mode="w") as archive:
            for path in ROUTE_FILES:
                data = read_bytes(folder / path)
                manifest["files"][str(path)] = hashlib.sha256(data).hexdigest()
                add_member(archive, str(path), data)
            add_member(archive, "manifest.json", json.dumps(manifest, indent=1).encode())
        os.chmod(temporary, 0o644)
        os.replace(temporary, cache / f"{key}.tar")
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_bytes(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise FlowError(f"missing route output {path}: {error.strerror}") from None


def add_member(archive, name, data):
    member = tarfile.TarInfo(name)
    member.size = len(data)
    archive.addfile(member, io.BytesIO(data))


def clear_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("orfs", "flow.log"):
        target = folder / name
        if target.is_dir():
            subprocess.run(["rm", "-rf", str(target)], check=True)
        elif target.exists():
            target.unlink()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run_step(folder, step, deadline):
    """One step of flow/run.sh, in a process group of its own so that a time-out stops every tool."""
    process = subprocess.Popen(["bash", str(SCRIPT), str(folder), step], cwd=ROOT, start_new_session=True)
    try:
        code = process.wait(timeout=max(deadline - time.monotonic(), 0))
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise FlowError(f"flow not done after {TIME_LIMIT_S / 60:.0f} minutes") from None
    if code != 0:
        raise FlowError(f"flow/run.sh {step} exited {code}; logs in {folder}")


def run_flow(folder):
    """Route, or take the route from the cache, then time it; the minutes taken."""
    start = time.monotonic()
    deadline = start + TIME_LIMIT_S
    cache = cache_folder()
    key = None
    if cache:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME names no stock flow, so the route has no key")
        key = route_key(ROOT, flow_home, tool_versions(flow_home))

    reason = restore_route(cache, key, folder) if cache else "no cache"
    if reason is None:
        print(f"flow: reused the stored route {key[:16]} from {cache}", file=sys.stderr, flush=True)
    else:
        if cache:
            print(f"flow: no stored route {key[:16]} ({reason})", file=sys.stderr, flush=True)
        run_step(folder, "route", deadline)
        print(f"flow: routed in {(time.monotonic() - start) / 60:.1f} minutes", file=sys.stderr, flush=True)
        if cache:
            try:
                store_route(cache, key, folder)
                print(f"flow: stored the route as {key[:16]} in {cache}", file=sys.stderr, flush=True)
            except OSError as error:
                print(f"flow: route not stored: {error}", file=sys.stderr, flush=True)

    run_step(folder, "timing", deadline)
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
