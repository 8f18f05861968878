#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py                Wickfin block benches at one corner
# ------------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wickfin import spice  # noqa: E402

DECKS = ["channel_ac", "frontend", "ctle", "summer", "slicer", "clk_to_sample", "demux"]


def arguments():
    parser = argparse.ArgumentParser(description="Run every block deck at one corner and print its figures.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/blocks"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--only", default="", help="comma-separated deck names")
    return parser.parse_args()


def row_figures():
    """Figure names of the blocks bench that the specification's rows judge."""
    table = tomllib.loads(spice.LIMITS.read_text())
    return {row["figure"].split(".", 1)[1] for row in table["spec"] if row["figure"].startswith("blocks.")}


def run_decks(names, corner, folder, changes):
    """Figures of the named decks. A name printed by two decks is dropped, and fails where a row judges it."""
    found, failures, twice = {}, [], set()
    judged = row_figures()
    for name in names:
        deck = spice.ROOT / "benches" / f"{name}.sp"
        try:
            if not deck.exists():
                raise spice.SimulationError(f"{deck.relative_to(spice.ROOT)} is missing")
            figures = spice.run_deck(deck, corner, Path(folder) / name, changes)
            if not figures:
                raise spice.SimulationError(f"{name} printed no figure")
        except spice.SimulationError as error:
            failures.append(f"{name}: {error}")
            continue
        for key, value in figures.items():
            if key in found:
                twice.add(key)
            found[key] = value
    for key in twice:
        found.pop(key)
        if key in judged:
            failures.append(f"figure {key} is printed by two decks")
    return found, failures


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    names = [name for name in args.only.split(",") if name] or DECKS
    found, failures = run_decks(names, args.corner, args.dir, changes)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    for line in failures:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
