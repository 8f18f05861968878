#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reach.py                 channel loss covered by the gain and CTLE ranges
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from blocks import run_decks  # noqa: E402
from model import reach  # noqa: E402
from wickfin import spice  # noqa: E402
from wickfin.receiver import measure_receiver  # noqa: E402

LENGTHS = np.round(np.arange(0.02, 0.801, 0.04), 3)     # m of host trace
DECKS = ["clk_to_sample", "summer", "slicer"]


def main():
    parser = argparse.ArgumentParser(description="Sweep the host trace on the link model at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default="build/run/reach")
    args = parser.parse_args()
    folder = Path(args.dir) / args.corner
    try:
        figures, failures = run_decks(DECKS, args.corner, folder / "blocks", {})
        if failures:
            raise spice.SimulationError("; ".join(failures))
        receiver = measure_receiver(args.corner, folder / "model", {}, figures)
        points = reach.sweep(receiver, LENGTHS)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # estimated rates from the model, at the corner's stated noise and jitter
    print(f"{'host m':>7} {'loss dB':>8} {'vga':>4} {'ctle':>5} {'tap':>4} {'log10 BER':>10} {'covered':>8}")
    for point in points:
        print(f"{point.length:7.3f} {point.loss_db:8.2f} {point.found.vga:4d} {point.found.ctle:5d} "
              f"{point.found.tap:4d} {point.estimate.log10_ber:10.2f} {str(point.covered):>8}")
    span = reach.covered_span(points)
    if span is None:
        print("error: no host trace length is covered", file=sys.stderr)
        return 1
    print(f"reach_low_db = {span[0]:.3f}")
    print(f"reach_high_db = {span[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
