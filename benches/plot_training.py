#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_training.py         codes over time from a logic training run
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 80e-12
STATES = ("RESET", "OFFSET_CAL", "CTLE_SWEEP", "ADAPT", "CHECK", "READY", "FAILED")
SHADES = ("#ffffff", "#e8eef7", "#f7f0e1", "#e6f2e6", "#f3e6f2", "#ffffff", "#f7e1e1")
TAP_SIGN_SUBTRACT = 1


def columns(rows):
    """Time in us and each code as arrays, from the trace rows (ui, state, vga, ctle, tap, tap_sign, trims)."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 10 or table.shape[0] < 2:
        raise ValueError("a trace needs two or more rows of ten values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError("trace times must not fall")
    tap = np.where(table[:, 5] == TAP_SIGN_SUBTRACT, table[:, 4], -table[:, 4])
    return {"time": table[:, 0] * UI * 1e6, "state": table[:, 1].astype(int), "vga": table[:, 2],
            "ctle": table[:, 3], "tap": tap, "trims": table[:, 6:10]}


def spans(time, states, end):
    """(start, stop, state) of each run of one state."""
    edges = np.flatnonzero(np.diff(states)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(states)]))
    return [(time[a], time[b] if b < len(states) else end, int(states[a])) for a, b in zip(starts, stops)]


def plot(outcome, path):
    data = columns(outcome["trace"])
    end = outcome["ui"] * UI * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.0, 6.0))
    series = [("gain code", [data["vga"]], None), ("CTLE code", [data["ctle"]], None),
              ("DFE tap, LSB", [data["tap"]], None),
              ("trim code", list(data["trims"].T), ("data 0", "data 1", "error 0", "error 1"))]
    for axis, (label, lines, names) in zip(axes, series):
        for start, stop, state in spans(data["time"], data["state"], end):
            axis.axvspan(start, stop, color=SHADES[state], linewidth=0)
        for index, values in enumerate(lines):
            axis.step(np.append(data["time"], end), np.append(values, values[-1]), where="post", linewidth=0.9,
                      label=names[index] if names else None)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].legend(fontsize=7, ncol=4, loc="lower right")
    for start, stop, state in spans(data["time"], data["state"], end):
        if stop - start > 0.04 * end:
            axes[0].text((start + stop) / 2, 1.02, STATES[state], transform=axes[0].get_xaxis_transform(),
                         ha="center", va="bottom", fontsize=7)
    axes[-1].set_xlabel("time, us of model bits")
    figure.suptitle(f"Logic training on the link model, {outcome['corner']}, case {outcome['case']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the codes of a logic training run over time.")
    parser.add_argument("outcome", help="case outcome JSON written by the logic bench")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        outcome = json.loads(Path(args.outcome).read_text())
        plot(outcome, args.png)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
