#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py                  Wickfin transistor lane at one corner
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import run_decks  # noqa: E402
from wickfin import codes as search  # noqa: E402
from wickfin import lane, spice  # noqa: E402

UI = lane.UI
MAIN_TARGET = 0.075          # main cursor at the summer output, V
VGA_TRIALS = (31, 15, 11, 8, 6, 5, 4, 3)


def arguments():
    parser = argparse.ArgumentParser(description="Find the codes, run the transistor lane and compare the bits.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/lane"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--uis", type=int, default=220)
    return parser.parse_args()


def transfers(folder, corner, changes, vdd, sweep, channel=lane.CHANNEL, source="tx"):
    """Transfer from one driver to the summer of the transistor slice for each (label, codes) of the sweep."""
    folder = spice.prepare(Path(folder), corner, changes)
    spice.run(lane.ac_deck(sweep[0][1], vdd, sweep, channel, source), folder, "transfer")
    return {label: lane.read_transfer(folder / f"transfer_{label}.txt") for label, _ in sweep}


def find_codes(folder, corner, changes, vdd, tap_lsb, channel=lane.CHANNEL):
    """Short search on measured transfers: CTLE code for the widest one-tap eye, then the VGA code that brings
    the main cursor nearest MAIN_TARGET without passing it, then the tap that cancels the first post-cursor,
    then each aggressor's start phase for the most crosstalk at the sampling instant."""
    base = lane.Codes(vga=31, ctle=15, tap=0)
    sweep = [(f"ctle{code}", dataclasses.replace(base, ctle=code)) for code in range(16)]
    found = transfers(Path(folder) / "ctle", corner, changes, vdd, sweep, channel)
    scores = {}
    for label, codes in sweep:
        time, pulse = search.pulse_response(*found[label])
        scores[codes.ctle] = search.dfe_eye(time, pulse, tap_lsb=tap_lsb)
    ctle = max(scores, key=lambda code: scores[code][0])

    sweep = [(f"vga{code}", dataclasses.replace(base, ctle=ctle, vga=code)) for code in VGA_TRIALS]
    found = transfers(Path(folder) / "vga", corner, changes, vdd, sweep, channel)
    mains = {}
    for label, codes in sweep:
        time, pulse = search.pulse_response(*found[label])
        mains[codes.vga] = (search.dfe_eye(time, pulse, tap_lsb=tap_lsb), time, pulse)
    under = [code for code in mains if mains[code][0][2] <= MAIN_TARGET]
    vga = max(under) if under else min(mains)
    (eye, sample, main, post), time, pulse = mains[vga]
    tap = int(np.clip(round(abs(post) / tap_lsb), 0, 63))
    chosen = lane.Codes(vga=vga, ctle=ctle, tap=tap, tap_sign=1 if post >= 0 else 0)
    found = {"search_eye_mv": eye * 1e3, "search_main_mv": main * 1e3, "search_post_mv": post * 1e3}

    # each aggressor starts at the phase that puts its most equalised crosstalk on the sampling instant
    phases = []
    for index, (label, *_) in enumerate(lane.AGGRESSORS, 1):
        transfer = transfers(Path(folder) / label, corner, changes, vdd, [(label, chosen)], channel, label)[label]
        time, pulse = search.pulse_response(*transfer)
        phase, peak = search.worst_crosstalk_phase(time, pulse, sample)
        phases.append(phase)
        found[f"aggressor{index}_phase_ui"] = phase
        found[f"search_crosstalk{index}_mv"] = peak * 1e3
    return chosen, sample, tuple(phases), found


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    folder = Path(args.dir)
    vdd = spice.corner_params(args.corner, changes)["vdd"]
    try:
        blocks, failures = run_decks(["clk_to_sample", "summer"], args.corner, folder / "blocks", changes)
        if failures:
            raise spice.SimulationError("; ".join(failures))
        delay = blocks["clk_to_sample_ps"] * 1e-12
        codes, sample, phases, model = find_codes(folder / "codes", args.corner, changes, vdd, blocks["tap_lsb_mv"] * 1e-3)

        # clock edge at the source so that the slicer samples at the searched eye centre
        plan = lane.Plan(ui_count=args.uis, aggressor_phases=phases)
        plan.clock_delay = (plan.start + sample - delay) % (2 * UI)
        raw, sent = lane.run_lane(folder / "tran", args.corner, codes, plan, changes)
        found = lane.analyse(raw, sent, plan, vdd, sample)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = {"clk_to_sample_ps": delay * 1e12, "clock_delay_ps": plan.clock_delay * 1e12,
               "sample_delay_ps": sample * 1e12,
               "vga_code": codes.vga, "ctle_code": codes.ctle, "tap_code": codes.tap, "tap_sign": codes.tap_sign,
               **model, **found}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
