#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_deck.py              one block deck at one corner
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wickfin import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a block deck at one corner and print its figures.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--at", default="", help="changes such as wscale=2,vdd=0.7")
    args = parser.parse_args()
    changes = spice.parse_changes(args.at)
    try:
        found = spice.run_deck(args.deck, args.corner, args.dir, changes)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
