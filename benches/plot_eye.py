#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py              model and transistor eyes, bathtub of a lane run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from model import eye, plot_link  # noqa: E402
from wickfin import lane, spice  # noqa: E402


def summers(time, phase0, phase1, record, plan):
    """(time, one waveform of both phases, start of the eye's first UI, UI count) as the lane's eye takes it."""
    waveform, start, uis = eye.eye_waveform(time, phase0, phase1, record["sent"], plan, float(record["sample"]))
    return time, waveform, start, uis.size


def main():
    parser = argparse.ArgumentParser(description="Plot the model eye over the transistor eye, and the model's "
                                                 "bathtub, of one benches/lane.py run.")
    parser.add_argument("run", help="folder of a lane run (--dir of benches/lane.py)")
    parser.add_argument("--eye", help="PNG of the summer eyes")
    parser.add_argument("--bathtub", help="PNG of the estimated bathtub")
    args = parser.parse_args()
    folder = Path(args.run)
    record = np.load(folder / "model_eye.npz")
    corner = str(record["corner"])
    plan = lane.Plan(ui_count=len(record["sent"]), start=float(record["start"]))

    if args.eye:
        raw = spice.read_raw(folder / "tran" / "lane.raw")
        time = raw["time"].real
        phase0 = raw["v(xslice.xph0.sump)"].real - raw["v(xslice.xph0.sumn)"].real
        phase1 = raw["v(xslice.xph1.sump)"].real - raw["v(xslice.xph1.sumn)"].real
        transistor = summers(time, phase0, phase1, record, plan)
        model = summers(record["time"], record["summer0"], record["summer1"], record, plan)
        count = min(transistor[3], model[3])
        plot_link.plot_eyes(args.eye, lane.UI, count, model[:3], transistor[:3],
                            title=f"Summer eye at {corner}: model over transistors")
    if args.bathtub:
        plot_link.plot_bathtub(args.bathtub, record["bathtub_phase"], record["bathtub_log10"],
                               title=f"Estimated bathtub at {corner} (model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
