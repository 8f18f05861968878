#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py                  Wickfin transistor lane at one corner
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from blocks import measure_beside  # noqa: E402
from model import ami_view, channel, link, stateye  # noqa: E402
from wickfin import codes as staging  # noqa: E402
from wickfin import lane, logic, measure, spice  # noqa: E402

UI = lane.UI
PULSE_AFTER = 20             # UI kept after the isolated one reaches the pads
AMI_CORNER  = "tt"           # the IBIS-AMI view is built from the blocks at this corner
AMI_TABLES_PCT = 1.0         # committed AMI tables against this run's blocks
# The pin model made before the front end's repair differed from it by 0.79 %,
# so the bound sits well under that.
AMI_PIN_PCT    = 0.5         # committed pin model against this run's zin


def arguments():
    parser = argparse.ArgumentParser(description="Find the codes on the model, run the transistor lane and compare.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/lane"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--uis", type=int, default=220)
    return parser.parse_args()


def stage(name):
    print(f"lane: {name}", file=sys.stderr, flush=True)


def find_codes(folder, corner, changes):
    """Receiver measured at corner, the codes the logic finds on its model, and the sampling instant and
    aggressor phases of the model at those codes."""
    stage("blocks and model decks")
    receiver = measure_beside(corner, folder, changes)

    stage("logic on the model")
    outcome = logic.train(receiver, folder / "logic")
    codes = lane.Codes(**logic.codes_of(outcome))
    found = link.place(receiver, link.Codes(codes.vga, codes.ctle, codes.tap, codes.tap_sign))
    return receiver, found, codes, outcome


def pulse_plan(lead):
    """Plan of the pulse check: the isolated one, then the channel delay and PULSE_AFTER UI."""
    after = math.ceil(link.channel_delay(channel.SECTIONS) / UI) + PULSE_AFTER
    return lane.Plan(ui_count=lead + 1 + after, settle=0.0)


def aggressor_drives(plan):
    """(bits, ui, first_edge) of each aggressor, as the transistor lane drives them."""
    return [(bits, UI * (1 + ppm), edge)
            for (*_, ppm), bits, edge in zip(lane.AGGRESSORS, lane.aggressor_bits(plan), lane.aggressor_edges(plan))]


def model_eye(receiver, codes, sent, plan, sample):
    """Eye of the link model on the lane's bits, UIs and aggressors, noise off, measured as on transistors.

    Returns ((phases, heights), time, summer0, summer1).
    """
    time, summer0, summer1 = link.simulate(receiver, codes, sent, plan.start, aggressor_drives(plan), plan.stop,
                                           sample)
    heights = lane.eye_scan(time, summer0, summer1, sent, plan, sample)[0]
    return heights, time, summer0, summer1


def eye_figures(prefix, heights, transistor_mv):
    """Height at the sampling instant, tallest height, its phase and the error against transistors."""
    height = measure.height_at(*heights, lane.SAMPLE_PHASE) * 1e3
    return {f"{prefix}_eye_height_mv": height,
            f"{prefix}_eye_height_best_mv": float(np.max(heights[1])) * 1e3,
            f"{prefix}_eye_peak_phase_ui": measure.peak_phase(*heights),
            f"{prefix}_eye_error_pct": staging.eye_error_pct(height, transistor_mv)}


def ami_sampling_delay(clock_times, start, sample):
    """Delay from a bit's launch to the AMI model's own sampling instant, taken as the one within half a UI
    of sample. Its clock times are half a UI ahead of its instants, all at one phase of the UI."""
    instants = np.asarray(clock_times, float) + UI / 2
    if instants.size < 16:
        raise ami_view.AmiError(f"the AMI model returned {instants.size} clock times")
    offsets = (instants - start - sample + UI / 2) % UI - UI / 2
    if np.ptp(offsets) > 0.01 * UI:
        raise ami_view.AmiError(f"the AMI clock times wander over {np.ptp(offsets) / UI:.3f} UI")
    return sample + float(np.median(offsets))


def worst_aligned_eye(receiver, found):
    """Model eye with both aggressors at their worst alignment on the sample, kickback included, V."""
    dip = receiver.kick_depth * link.kick_shape(receiver, np.array([found.sample]), found.sample, 0)[0]
    return found.figures["eye_crosstalk_mv"] * 1e-3 * (1 - dip)


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    folder = Path(args.dir)
    vdd = spice.corner_params(args.corner, changes)["vdd"]
    figures, failures = {}, []
    try:
        receiver, found, codes, outcome = find_codes(folder, args.corner, changes)
        sample = found.sample
        above, below = staging.gain_headroom(receiver, codes.vga)
        figures |= {"clk_to_sample_ps": receiver.clk_to_sample * 1e12, "sample_delay_ps": sample * 1e12,
                    "vga_code": codes.vga, "ctle_code": codes.ctle, "tap_code": codes.tap, "tap_sign": codes.tap_sign,
                    "trim_d0": codes.trim_d0, "trim_d1": codes.trim_d1, "trim_e0": codes.trim_e0,
                    "trim_e1": codes.trim_e1, "logic_bits": outcome["ui"],
                    "aggressor1_phase_ui": found.aggressor_phases[0], "aggressor2_phase_ui": found.aggressor_phases[1],
                    "gain_above_db": above, "gain_below_db": below,
                    **{f"model_{name}": value for name, value in found.figures.items()}}

        # clock edge at the source so that the slicer samples at the model's eye centre
        plan = lane.Plan(ui_count=args.uis, aggressor_phases=found.aggressor_phases)
        plan.clock_delay = (plan.start + sample - receiver.clk_to_sample) % (2 * UI)
        figures["clock_delay_ps"] = plan.clock_delay * 1e12

        # The pulse check runs beside the lane transient, so the lane takes no longer.
        stage("pulse check, beside the lane transient")
        with ThreadPoolExecutor(max_workers=1) as pool:
            pulse_job = pool.submit(lane.run_pulse, folder / "pulse", args.corner, codes,
                                    pulse_plan(link.PULSE_LEAD), link.PULSE_LEAD, changes)
            stage("lane transient")
            raw, sent = lane.run_lane(folder / "tran", args.corner, codes, plan, changes)
            figures |= lane.analyse(raw, sent, plan, vdd, sample)
            pulse_time, pulse = pulse_job.result()

        stage("comparison")
        model_time, model_pulse = link.pulse(receiver, codes)
        figures["pulse_error_pct"] = staging.pulse_error_pct(model_time, model_pulse, pulse_time, pulse)
        heights, time, summer0, summer1 = model_eye(receiver, codes, sent, plan, sample)
        figures |= eye_figures("model", heights, figures["eye_height_mv"])
        figures["model_peak_distance_ui"] = abs(figures["model_eye_peak_phase_ui"] - figures["eye_peak_phase_ui"])
        figures["model_eye_worst_aggressors_mv"] = worst_aligned_eye(receiver, found) * 1e3

        # model record of this run for benches/plot_eye.py
        phases, rates = stateye.estimate(receiver, found).bathtub
        np.savez(folder / "model_eye.npz", corner=args.corner, time=time, summer0=summer0, summer1=summer1,
                 sent=sent, start=plan.start, sample=sample, bathtub_phase=phases, bathtub_log10=rates)
        np.savez(folder / "pulse.npz", corner=args.corner, time=pulse_time, response=pulse,
                 model_time=model_time, model=model_pulse)

        # IBIS-AMI view on the same channel, bits and codes, eye taken as on transistors
        if args.corner == AMI_CORNER:
            stage("IBIS-AMI view")
            kit = ami_view.build_kit(receiver, codes, folder / "ami", f"blocks measured in {folder}")
            figures["ami_tables_difference_pct"] = ami_view.tables_difference_pct(receiver)
            figures["ami_pin_difference_pct"] = ami_view.pin_difference_pct(receiver)
            ami_time, ami_wave, ami_clocks = ami_view.run_lane(codes, sent, plan.start, aggressor_drives(plan),
                                                               plan.stop, library=kit.library, ibs=kit.ibs)
            ami_sample = ami_sampling_delay(ami_clocks, plan.start, sample)
            ami_heights = lane.eye_scan(ami_time, ami_wave, ami_wave, sent, plan, ami_sample)[0]
            figures |= eye_figures("ami", ami_heights, figures["eye_height_mv"])
            figures["ami_sample_offset_ui"] = (ami_sample - sample) / UI
            if figures["ami_tables_difference_pct"] > AMI_TABLES_PCT:
                failures.append(f"the committed AMI tables differ from this run's blocks by "
                                f"{figures['ami_tables_difference_pct']:.2f} %, more than {AMI_TABLES_PCT} %")
            if figures["ami_pin_difference_pct"] > AMI_PIN_PCT:
                failures.append(f"the committed pin model differs from this run's front end by "
                                f"{figures['ami_pin_difference_pct']:.2f} %, more than {AMI_PIN_PCT} %")
            np.savez(folder / "ami_eye.npz", time=ami_time, wave=ami_wave, sent=sent, start=plan.start,
                     sample=sample)
    except (spice.SimulationError, logic.LogicError, ami_view.AmiError, ValueError) as error:
        failures.append(str(error))
    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.print_figures(figures)
    for line in failures:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
