#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py                 Wickfin logic bench on the link model
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from blocks import measure_beside  # noqa: E402
from wickfin import logic, spice  # noqa: E402
from wickfin.receiver import MeasurementError  # noqa: E402

# Icarus processes side by side, balanced on the case times of a tt run
GROUPS = [
    ["nominal", "reach_inside", "stuck_at_zero", "offset_beyond_trim", logic.RESET],
    ["nominal_seed2", "reach_beyond", "register_override", "far_beyond_reach"],
    ["nominal_seed3", "prbs_mismatch", "driver_stuck"],
    ["prbs31", "reset_mid_adaptation", "beyond_reach"],
]

REACH_CODES = ("vga", "ctle", "tap", "tap_sign", "trim_d0", "trim_d1", "trim_e0", "trim_e1")


def arguments():
    parser = argparse.ArgumentParser(description="Train the logic on the link model through every bench case.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/logic"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--receiver", help="a pickled receiver of an earlier run, in place of the block decks")
    parser.add_argument("--cases", help="comma-separated cases to run, with --receiver only")
    parser.add_argument("--jobs", type=int, help="Icarus processes at once (default: one per group)")
    args = parser.parse_args()
    if args.cases and not args.receiver:
        parser.error("--cases needs --receiver: a run that measures its blocks runs every case")
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    return args


def chosen_groups(cases):
    if not cases:
        return GROUPS
    names = set(cases.split(","))
    unknown = names - {name for group in GROUPS for name in group}
    if unknown:
        raise logic.LogicError(f"no bench case named {', '.join(sorted(unknown))}")
    return [[name for name in group if name in names] for group in GROUPS]


def receiver_of(args, changes, folder):
    if not args.receiver:
        print("logic: block and model decks", file=sys.stderr, flush=True)
        return measure_beside(args.corner, folder, changes)
    if changes:
        raise logic.LogicError("--at changes the block decks, which a pickled receiver has already run")
    receiver = logic.load_receiver(args.receiver)
    if receiver.corner != args.corner:
        raise logic.LogicError(f"{args.receiver} was measured at {receiver.corner}, not at {args.corner}")
    print(f"logic: receiver at {receiver.corner} from {args.receiver}, blocks not measured", file=sys.stderr,
          flush=True)
    return receiver


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    folder = Path(args.dir)
    figures, errors = {}, []
    try:
        groups = chosen_groups(args.cases)
        receiver = receiver_of(args, changes, folder)

        print("logic: reach of the model", file=sys.stderr, flush=True)
        edge, reach_path = logic.reach_edge(receiver, folder)
        figures["reach_db"] = edge["reach_db"]
        for name, channel in edge["cases"].items():
            figures[f"{name}_db"] = channel["loss_db"]
            figures[f"{name}_host_m"] = channel["host_m"]

        print("logic: Icarus build and cases", file=sys.stderr, flush=True)
        build_dir = logic.build(folder)
        receiver_path = logic.save_receiver(receiver, folder)
        passed, failed, outcomes = logic.run_groups(build_dir, folder / "cases", receiver_path, groups,
                                                    reach_path, args.jobs)

        figures["failures"] = len(failed)
        # reach_beyond stays open until CHECK can see a margin, so a row of its own holds the rest
        figures["failures_but_reach_beyond"] = len([name for name in failed if name != "reach_beyond"])
        figures["cases"] = len(passed) + len(failed)
        if any(logic.RESET in group for group in groups):
            reset = outcomes.get(logic.RESET)
            if reset is None:
                raise logic.LogicError("the reset test wrote no count")
            figures["unknown_outputs"] = reset["unknown_outputs"]
        nominal = outcomes.get("nominal", {})
        if nominal.get("settle_us") is not None:
            figures["nominal_settle_us"] = nominal["settle_us"]
        inside = outcomes.get("reach_inside", {})
        if inside.get("ready_us") is not None:
            figures["reach_inside_ready_us"] = inside["ready_us"]

        for name in sorted(outcomes):
            outcome = outcomes[name]
            verdict = "failed" if name in failed else "passed"
            detail = "; ".join(outcome.get("failures", [])) if name in failed else outcome.get("state", "")
            print(f"logic case {name}: {verdict} {detail}", file=sys.stderr)
        for name in failed:
            if name not in outcomes:
                print(f"logic case {name}: failed before writing its outcome", file=sys.stderr)

        # reach cases in full, with the model's estimate at the logic's codes
        for name in logic.REACH_CASES:
            outcome = outcomes.get(name)
            if outcome is None:
                continue
            figures[f"{name}_ber_log10"] = logic.estimate_at(receiver, outcome)
            codes = " ".join(f"{code} {outcome['codes'][code]}" for code in REACH_CODES)
            ready = "never" if outcome["ready_us"] is None else f"{outcome['ready_us']:.3f} us"
            print(f"logic {name}: {outcome['loss_db']:.2f} dB, host {outcome['host_m']:.4f} m, "
                  f"{outcome['state']} (time-out {outcome['timeout']} in {outcome['timeout_state']}), "
                  f"{codes}, READY {ready}, estimated log10 BER {figures[f'{name}_ber_log10']:.2f} at these "
                  f"codes", file=sys.stderr)
    except (spice.SimulationError, MeasurementError, logic.LogicError, ValueError) as error:
        errors.append(str(error))
    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.print_figures(figures)
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
