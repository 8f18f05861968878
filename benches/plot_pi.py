#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pi.py               interpolator transfer over the turn
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wickfin.phase import CODES, PhaseError, transfer  # noqa: E402

PERIOD_PS = 160.0


def read_phases(path):
    """Codes and phases in ps from a pi bench's phases_ps.txt (one 'code phase' pair a line)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise PhaseError(f"cannot read {path}: {error.strerror}") from None
    codes, phases = [], []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            codes.append(int(words[0]))
            phases.append(float(words[1]))
        except ValueError:
            raise PhaseError(f"{path}:{number}: not a code and a phase: {line.strip()}") from None
    return np.array(codes), np.array(phases)


def curves(path):
    """Unwrapped phase less the ideal step, and the deviation from the end-point line, in ps."""
    codes, phases = read_phases(path)
    turn = transfer(codes, phases, PERIOD_PS)
    unwrapped = np.asarray(turn["phases_ps"])
    ideal = unwrapped[0] + np.arange(CODES) * PERIOD_PS / CODES
    return turn, unwrapped, unwrapped - ideal


def plot(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    for label, path in runs:
        turn, unwrapped, deviation = curves(path)
        top.plot(np.arange(CODES), unwrapped - unwrapped[0], linewidth=1.0,
                 label=f"{label}, steps {turn['step_min_ps']:.2f} to {turn['step_max_ps']:.2f} ps")
        bottom.plot(np.arange(CODES), deviation, linewidth=1.0, label=f"{label}, INL {turn['inl_ps']:.2f} ps")
    for boundary in (32, 64, 96):
        for axis in (top, bottom):
            axis.axvline(boundary, color="0.6", linewidth=0.5)
    top.set_ylabel("delay from code 0 (ps)")
    bottom.set_ylabel("INL (ps)")
    bottom.set_xlabel("pi_code")
    bottom.set_xlim(0, CODES - 1)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def arguments():
    parser = argparse.ArgumentParser(description="Plot the interpolator's delay and INL over the turn.")
    parser.add_argument("runs", nargs="+", help="LABEL=PATH of a pi bench's phases_ps.txt")
    parser.add_argument("--out", required=True)
    return parser.parse_args()


def main():
    args = arguments()
    runs = []
    for run in args.runs:
        label, equals, path = run.partition("=")
        if not equals or not label or not path:
            print(f"error: '{run}' is not LABEL=PATH", file=sys.stderr)
            return 2
        runs.append((label, path))
    try:
        plot(runs, args.out)
    except PhaseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
