#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py          loss and crosstalk plot, model and ngspice
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model import channel  # noqa: E402
from wickfin import spice  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

DECK = ROOT / "benches" / "channel_ac.sp"
TARGET = ROOT / "doc" / "channel.png"


def ngspice_curves(folder):
    """The AC bench as the benches run it, with its vectors written out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text("tt"))
    spice.spiceinit(folder)
    deck = DECK.read_text().replace("\nquit\n", "\nset filetype=binary\n"
                                    "write channel_ac.raw v(v_rp) v(v_rn) v(a_rp) v(a_rn) v(b_rp) v(b_rn)\nquit\n", 1)
    spice.run(deck, folder, "channel_ac_plot")
    vectors = spice.read_raw(folder / "channel_ac.raw")
    f = np.real(vectors["frequency"])
    return f, {"s21": vectors["v(v_rp)"] - vectors["v(v_rn)"],
               "fext1": vectors["v(a_rp)"] - vectors["v(a_rn)"],
               "fext2": vectors["v(b_rp)"] - vectors["v(b_rn)"]}


def main():
    parser = argparse.ArgumentParser(description="Plot channel loss and crosstalk, model against ngspice.")
    parser.add_argument("--dir", default=str(ROOT / "build" / "run" / "channel_plot"))
    parser.add_argument("--out", default=str(TARGET))
    args = parser.parse_args()

    f_spice, found = ngspice_curves(args.dir)
    f = np.linspace(50e6, 20e9, 400)
    model = {"s21": channel.s21(f), "fext1": channel.fext(f, 1), "fext2": channel.fext(f, 2)}

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = {"s21": ("C0", "victim S21"), "fext1": ("C1", "FEXT aggressor 1"), "fext2": ("C2", "FEXT aggressor 2")}
    for key, (colour, label) in styles.items():
        axes.plot(f / 1e9, channel.db(model[key]), color=colour, lw=1.2, label=f"{label}, model")
        axes.plot(f_spice[::4] / 1e9, channel.db(found[key][::4]), "o", color=colour, ms=2.5, mfc="none",
                  label=f"{label}, ngspice")
    axes.axvline(channel.NYQUIST / 1e9, color="0.6", lw=0.8, ls="--")
    axes.set_xlim(0, 20)
    axes.set_ylim(-80, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
