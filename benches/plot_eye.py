#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py              eye at the data slicer input from a lane run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wickfin import lane, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the two-UI eye at both summer outputs of a lane run.")
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("--sample", type=float, required=True, help="launch-to-sample delay of the run, s")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    raw = spice.read_raw(args.raw)
    time = raw["time"].real
    plan = lane.Plan()
    t_first = plan.start + args.sample - lane.UI / 2
    phase0 = raw["v(xslice.xph0.sump)"].real - raw["v(xslice.xph0.sumn)"].real
    phase1 = raw["v(xslice.xph1.sump)"].real - raw["v(xslice.xph1.sumn)"].real

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    grid = np.linspace(0, 2 * lane.UI, 200)
    for index in range(12, int((time[-1] - t_first) / lane.UI) - 2):
        start = t_first + index * lane.UI - lane.UI / 2
        wave = phase0 if index % 2 == 0 else phase1
        axes.plot((grid - lane.UI / 2) / lane.UI, np.interp(start + grid, time, wave) * 1e3, lw=0.4,
                  color="tab:blue" if index % 2 == 0 else "tab:orange", alpha=0.5)
    axes.axvline(0.5, color="k", lw=0.6, ls="--")
    axes.set_xlabel("time (UI), sampling instant at 0.5")
    axes.set_ylabel("summer output (mV diff)")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
