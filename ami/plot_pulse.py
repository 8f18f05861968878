#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulse.py            AMI pulse over the transistor pulse
# ------------------------------------------------------------------------------
import argparse
import pickle
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [path for path in (str(ROOT), str(ROOT / "benches"), str(ROOT / "ami")) if path not in sys.path]
import gen_tables  # noqa: E402
from model import ami_view, link  # noqa: E402
from wickfin import codes as staging  # noqa: E402

SIZE = (5.6, 3.5)    # in
DPI  = 100


def default_codes(header):
    """The default codes written in a tables header."""
    text = Path(header).read_text()
    found = dict(re.findall(r"constexpr int\s+default_(\w+)\s*=\s*(\d+);", text))
    return gen_tables.check_codes({name: int(value) for name, value in found.items()})


def reference(args, codes):
    """(time, response, label) of the pulse the AMI pulse is drawn over: transistors if given, else the model."""
    if args.transistor:
        record = np.load(args.transistor)
        if "time" not in record or "response" not in record:
            raise ValueError(f"{args.transistor} must hold the arrays time and response")
        return np.asarray(record["time"]), np.asarray(record["response"]), "transistors"
    if not args.receiver:
        raise ValueError("give --transistor, or --receiver for the model's pulse")
    with open(args.receiver, "rb") as handle:
        receiver = pickle.load(handle)
    time, response = link.pulse(receiver, link.Codes(codes["vga"], codes["ctle"]))
    return time, response, "model (link.pulse)"


def plot(path, references, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE)
    peak = references[0][0][np.argmax(references[0][1])]
    low, high = peak + staging.PULSE_SPAN[0], peak + staging.PULSE_SPAN[1]
    styles = [dict(color="tab:gray", linewidth=2.2), dict(color="tab:blue", linewidth=1.0),
              dict(color="tab:orange", linewidth=1.0, linestyle="--")]
    for (time, response, label), style in zip(references, styles):
        inside = (time >= low) & (time <= high)
        axes.plot(time[inside] * 1e12, response[inside] * 1e3, label=label, **style)
    axes.set_xlabel("time from the isolated bit's launch (ps)")
    axes.set_ylabel("slicer input, pulse (mV)")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the AMI model's pulse over the transistor pulse.")
    parser.add_argument("--transistor", help=".npz of the transistor pulse: time from the launch and response, V")
    parser.add_argument("--receiver", help="pickled Receiver, for the model's pulse when no transistor pulse is given")
    parser.add_argument("--codes", help="codes such as vga=21,ctle=10,tap=8,tap_sign=0; the tables' defaults if absent")
    parser.add_argument("--library", default=str(ami_view.LIBRARY))
    parser.add_argument("--ibs", default=str(ami_view.IBS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "ami_pulse_tt.png"))
    args = parser.parse_args()
    try:
        codes = gen_tables.parse_codes(args.codes) if args.codes else default_codes(gen_tables.OUTPUT)
        held = link.Codes(codes["vga"], codes["ctle"], 0, codes["tap_sign"])
        base = reference(args, codes)
        wave_time, wave = ami_view.pulse(held, library=args.library, ibs=args.ibs)
        init_time, init = ami_view.init_pulse(held, library=args.library, ibs=args.ibs)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    title = f"Pulse at tt, vga {codes['vga']}, ctle {codes['ctle']}, tap at 0"
    plot(args.out, [base, (wave_time, wave, "AMI, GetWave"), (init_time, init, "AMI, Init")], title)
    for time, response, label in (base, (wave_time, wave, "AMI, GetWave"), (init_time, init, "AMI, Init")):
        print(f"{label}: peak {response.max() * 1e3:.2f} mV at {time[np.argmax(response)] * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
