#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_tree.py             logic hold at the fast corner after the clock tree
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from wickfin.spice import cpu_minutes, print_figures  # noqa: E402

CORNER = "fast"
REPORT = "timing_tree_fast.rpt"
# The build to the clock tree took 3 to 5 minutes on a quiet machine.
TIME_LIMIT_S = 20 * 60


def tree_slacks(report):
    """Worst setup and hold slack of the clock tree's fast report, in ns."""
    setup, hold = flow.worst_slacks(report, CORNER)
    return {"setup_slack_fast_ns": setup, "hold_slack_fast_ns": hold}


def run_tree(folder):
    """Build to the clock tree and time it; the minutes taken."""
    start = time.monotonic()
    flow.run_step(folder, "tree", start + TIME_LIMIT_S, TIME_LIMIT_S)
    return (time.monotonic() - start) / 60


def arguments():
    parser = argparse.ArgumentParser(description="Build the logic to its clock tree and check hold at the fast corner "
                                                 "on estimated wires.")
    parser.add_argument("--dir", default="build/run/flow-tree")
    return parser.parse_args()


def main():
    folder = Path(arguments().dir).resolve()
    try:
        print(f"flow_tree: build to the clock tree and time it in {folder}", file=sys.stderr, flush=True)
        minutes = run_tree(folder)
        figures = tree_slacks(flow.read(folder / REPORT))
    except flow.FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["tree_minutes"] = minutes
    figures["cpu_minutes"] = cpu_minutes()
    print_figures(figures)

    if figures["hold_slack_fast_ns"] < 0:
        print(f"error: hold missed after the clock tree, fast hold slack {figures['hold_slack_fast_ns']:.5f} ns",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
