#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py                Wickfin block benches at one corner
# ------------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from model import link, stateye  # noqa: E402
from wickfin import logic, spice  # noqa: E402
from wickfin.receiver import build_receiver, dfe_loop_ps, measure_receiver, run_model_decks  # noqa: E402

DECKS = ["channel_ac", "frontend", "ctle", "summer", "slicer", "clk_to_sample", "demux", "model"]
MODEL_DECKS = ["clk_to_sample", "summer", "slicer"]     # block decks whose figures the model needs
LONGEST     = ["demux"]                                 # run on a thread of its own
DECK_WORKERS = 3                                        # other block decks at once, one ngspice thread each

# Decks run once for each set of their own parameters, with the figures merged by merge_runs.
VARIANTS = {"demux": [{"start_phase": 0}, {"start_phase": 1}]}

# How the demux deck's runs merge: capture margins and latch delays at their worst, counts added, and
# clock and power figures from the first run, whose slice is the same.
MERGE = {"setup_margin_ps": min, "hold_margin_ps": min, "word_hold_ps": min, "word_setup_ps": min,
         "latch_small_ps": max, "latch_large_ps": max, "map_errors": sum, "beats_checked": sum}


def arguments():
    parser = argparse.ArgumentParser(description="Run every block deck at one corner and print its figures.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/blocks"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--only", default="", help="comma-separated deck names")
    return parser.parse_args()


def row_figures():
    """Figure names of the blocks bench that the specification's rows judge."""
    table = tomllib.loads(spice.LIMITS.read_text())
    return {row["figure"].split(".", 1)[1] for row in table["spec"] if row["figure"].startswith("blocks.")}


def merge_runs(runs, rules):
    """One set of figures from several runs of a deck: a figure under rules takes its rule (min, max or
    sum) over every run, and must be printed by each; any other comes from the first run."""
    if not runs:
        raise spice.SimulationError("no runs to merge")
    merged = dict(runs[0])
    for name, rule in rules.items():
        values = [run.get(name) for run in runs]
        if any(value is None for value in values):
            raise spice.SimulationError(f"figure {name} is missing from {values.count(None)} of {len(runs)} runs")
        merged[name] = rule(values)
    return merged


def deck_figures(name, corner, folder, changes):
    """Figures of one deck, its variants merged; raises SimulationError."""
    deck = spice.ROOT / "benches" / f"{name}.sp"
    if not deck.exists():
        raise spice.SimulationError(f"{deck.relative_to(spice.ROOT)} is missing")
    variants = VARIANTS.get(name, [{}])
    places = [Path(folder) / (name if len(variants) == 1 else f"{name}{index}") for index in range(len(variants))]
    with ThreadPoolExecutor(max_workers=len(variants)) as pool:
        runs = list(pool.map(lambda place, params: spice.run_deck(deck, corner, place, changes, params),
                             places, variants))
    figures = merge_runs(runs, MERGE) if len(runs) > 1 else runs[0]
    if not figures:
        raise spice.SimulationError(f"{name} printed no figure")
    return figures


def run_decks(names, corner, folder, changes):
    """Figures of the named decks, DECK_WORKERS at a time. A name printed by two decks is dropped, and fails
    where a row judges it."""
    def attempt(name):
        try:
            return deck_figures(name, corner, folder, changes), None
        except spice.SimulationError as error:
            return None, f"{name}: {error}"

    found, failures, twice = {}, [], set()
    judged = row_figures()
    with ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        results = list(pool.map(attempt, names))
    for figures, failure in results:
        if failure:
            failures.append(failure)
            continue
        for key, value in figures.items():
            if key in found:
                twice.add(key)
            found[key] = value
    for key in twice:
        found.pop(key)
        if key in judged:
            failures.append(f"figure {key} is printed by two decks")
    return found, failures


def measure_beside(corner, folder, changes):
    """Receiver at corner from the block decks the model needs and the model decks, run side by side,
    each on one thread."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_job = pool.submit(run_model_decks, corner, Path(folder) / "model", changes)
        blocks, failures = run_decks(MODEL_DECKS, corner, Path(folder) / "blocks", changes)
        model_folder = model_job.result()
    if failures:
        raise spice.SimulationError("; ".join(failures))
    return build_receiver(corner, model_folder, blocks, spice.corner_params(corner, changes))


def run_model(corner, folder, changes, figures, model_folder=None):
    """The receiver measured at corner, the logic trained on its model, and the error-rate estimate at its codes.

    figures must hold the summer, slicer and clock-to-sample decks' figures of the same run. model_folder
    names the model decks' results when they have already run.
    """
    if model_folder is None:
        receiver = measure_receiver(corner, Path(folder) / "model", changes, figures)
    else:
        receiver = build_receiver(corner, model_folder, figures, spice.corner_params(corner, changes))
    outcome = logic.train(receiver, Path(folder) / "logic")
    codes = logic.codes_of(outcome)
    found = link.place(receiver, link.Codes(codes["vga"], codes["ctle"], codes["tap"], codes["tap_sign"]))
    estimate = stateye.estimate(receiver, found)
    assumed = estimate.assumed
    result = {"ber_log10":                 estimate.log10_ber,
              "ber_phase_ui":              estimate.phase,
              "ber_noise_rms_mv":          assumed["noise_rms_v"] * 1e3,
              "ber_circuit_noise_rms_mv":  assumed["circuit_noise_rms_v"] * 1e3,
              "ber_jitter_rms_ps":         assumed["jitter_rms_s"] * 1e12,
              "ber_offset_mv":             assumed["offset_v"] * 1e3,
              "logic_bits":                outcome["ui"],
              "model_sample_ps":           found.sample * 1e12,
              "model_aggressor1_phase_ui": found.aggressor_phases[0],
              "model_aggressor2_phase_ui": found.aggressor_phases[1],
              "model_main_mv":             found.figures["main_mv"],
              "model_post_mv":             found.figures["post_mv"],
              "model_eye_mv":              found.figures["eye_mv"]}
    result |= {f"logic_{name}": value for name, value in codes.items()}
    if outcome.get("settle_us") is not None:
        result["settle_us"] = outcome["settle_us"]
    return result


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    names = [name for name in args.only.split(",") if name] or DECKS
    alone = [name for name in names if name in LONGEST]
    rest = [name for name in names if name not in LONGEST and name != "model"]

    # The longest deck and the model decks each run on a thread of their own, and the logic trains while
    # the longest deck still runs.
    with ThreadPoolExecutor(max_workers=2) as pool:
        alone_job = pool.submit(run_decks, alone, args.corner, args.dir, changes)
        model_job = None
        if "model" in names:
            model_job = pool.submit(run_model_decks, args.corner, Path(args.dir) / "model", changes)
        found, failures = run_decks(rest, args.corner, args.dir, changes)
        if model_job is not None:
            try:
                found.update(run_model(args.corner, args.dir, changes, found, model_job.result()))
            except (spice.SimulationError, logic.LogicError, ValueError) as error:
                failures.append(f"model: {error}")
        more, more_failures = alone_job.result()
    failures += more_failures + [f"figure {key} is printed by two decks" for key in found.keys() & more.keys()]
    found |= more
    if {"clk_to_sample", "summer"} <= set(names):
        try:
            found["dfe_loop_ps"] = dfe_loop_ps(found)
        except ValueError as error:
            failures.append(f"dfe loop: {error}")
    found["cpu_minutes"] = spice.cpu_minutes()
    spice.print_figures(found)
    for line in failures:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
