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

# Icarus processes side by side, longest cases first in each
GROUPS = [
    ["nominal", "beyond_reach", "offset_beyond_trim", logic.RESET],
    ["nominal_seed2", "far_beyond_reach", "stuck_at_zero"],
    ["nominal_seed3", "prbs_mismatch", "driver_stuck"],
    ["prbs31", "reset_mid_adaptation", "register_override"],
]


def arguments():
    parser = argparse.ArgumentParser(description="Train the logic on the link model through every bench case.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/logic"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    return parser.parse_args()


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    folder = Path(args.dir)
    figures, errors = {}, []
    try:
        print("logic: block and model decks", file=sys.stderr, flush=True)
        receiver = measure_beside(args.corner, folder, changes)
        print("logic: Icarus build and cases", file=sys.stderr, flush=True)
        build_dir = logic.build(folder)
        receiver_path = logic.save_receiver(receiver, folder)
        passed, failed, outcomes = logic.run_groups(build_dir, folder / "cases", receiver_path, GROUPS)

        reset = outcomes.get(logic.RESET)
        if reset is None:
            raise logic.LogicError("the reset test wrote no count")
        figures["failures"] = len(failed)
        figures["cases"] = len(passed) + len(failed)
        figures["unknown_outputs"] = reset["unknown_outputs"]
        nominal = outcomes.get("nominal", {})
        if nominal.get("settle_us") is not None:
            figures["nominal_settle_us"] = nominal["settle_us"]
        for name in sorted(outcomes):
            outcome = outcomes[name]
            verdict = "failed" if name in failed else "passed"
            detail = "; ".join(outcome.get("failures", [])) if name in failed else outcome.get("state", "")
            print(f"logic case {name}: {verdict} {detail}", file=sys.stderr)
        for name in failed:
            if name not in outcomes:
                print(f"logic case {name}: failed before writing its outcome", file=sys.stderr)
    except (spice.SimulationError, MeasurementError, logic.LogicError, ValueError) as error:
        errors.append(str(error))
    spice.print_figures(figures)
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
