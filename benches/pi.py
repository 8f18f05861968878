#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pi.py                    phase interpolator bench at one corner
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
from wickfin import phase, spice  # noqa: E402

DECK      = HERE / "pi.sp"
PERIOD    = 160e-12
CODES     = 128
BITS      = 7
SWEEP_DECKS = 8             # the sweep in parts of 16 codes
WORKERS   = 4               # decks at once, one ngspice thread each

# ------------------------------------------------------------------------------
# Timing of the decks
# ------------------------------------------------------------------------------
HOLD       = 2 * PERIOD     # each code of the sweep
SETTLE     = 7 * PERIOD     # first code of a sweep deck, mixing node settling
FIRST_LOAD = 100e-12        # bench clock's first sample
WINDOW     = 340e-12        # ck0 window starts this long after the sample
CHECK      = PERIOD         # retimed code checked this long after the sample

# The bench clock's samples move 1.25 ps a code, as the interpolator's own
# clock would, so each code reaches the units at one point of the output cycle.
# The new code steers the mixing ramps from about 280 ps after the sample at
# ss (260 at tt). The ck0 edge of the window, 400 to 440 ps after the sample
# over the corners, and the ck180 edge 80 ps before it both ramp after that
# and cross ahead of the next code, about 100 ps clear of each. The window's
# ck180 edge is compared with the ck0 edge after it, since the one before it
# still belongs to the previous code.
SAMPLE_PHASE = 20e-12

# Code bits move this long before the bench clock falls. Moving them with the
# clock's rising edge stopped one tt run on a too small time step.
SETUP      = 100e-12
BIT_EDGE   = 10e-12
WORD       = 4 * PERIOD     # clk_word, as the divider makes it
SKEW       = 30e-12
BOUNDARIES = (32, 64, 96, 0)

# The divider leaves reset at 320 ps, and its word clock settles into rising
# edges whose phase follows the first code and may land a slicer period away
# at another corner, since the reset release is not timed to the slicer
# clocks. The bank also loads the first code at the first word fall, which
# moves the clocks by up to a period, and the word clock takes a word or two
# to space its edges again. A probe deck holds the first code of each
# code-step deck and takes its last word rise, once two rises lie a word
# apart, and the logic's code bits change LAUNCH after the rises that follow.
# The bank samples on the falling edge half a word later, and pulse_checks
# fails the run if a bit moves within GUARD of a sample.
PROBE_FROM = 1300e-12
PROBE_STOP = PROBE_FROM + 2 * WORD + PERIOD
SPACING    = 0.02           # of a word, the settled word clock's spread
LAUNCH     = 100e-12
GUARD      = 150e-12
LONGEST    = 0.75           # of a period, the longest pulse before an edge counts as lost


WORD_CLOCK = "vclock bank_clock clk_word 0\n"
WAVES = ["time", "v(src0)", "v(cks0)", "v(cks1)", "v(bank_clock)"] + [f"v(code{index})" for index in range(BITS)]


class BenchError(RuntimeError):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="Phase interpolator transfer, half period, pulses and power.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/pi"))
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="decks at once, at most 8")
    parser.add_argument("--only", default=None, help="sweep, pulse or both (default both)")
    parser.add_argument("--codes", default=None, help="FIRST:LAST, the sweep decks over these codes alone")
    return parser.parse_args()


def code_range(text):
    """(first, last) of 'FIRST:LAST', two codes of the turn in rising order."""
    found = re.fullmatch(r"(\d+):(\d+)", text or "", re.ASCII)
    if not found:
        raise BenchError(f"--codes takes FIRST:LAST, not {text!r}")
    first, last = int(found[1]), int(found[2])
    if not 0 <= first < last < CODES:
        raise BenchError(f"--codes {text} must run upwards within 0 to {CODES - 1}")
    return first, last


# ------------------------------------------------------------------------------
# Code sources
# ------------------------------------------------------------------------------

def bit(code, index):
    return (code >> index) & 1


def code_sources(changes, vdd, skews=None):
    """PWL sources d6 to d0 for [(time, code)], the first at time 0; skews[j] is {bit: seconds} added to
    change j."""
    if not changes or changes[0][0] != 0:
        raise BenchError("the code list must start at time 0")
    lines = []
    for index in range(BITS - 1, -1, -1):
        level = bit(changes[0][1], index)
        points = [(0.0, level)]
        for number, (when, code) in enumerate(changes[1:], start=1):
            new = bit(code, index)
            if new == level:
                continue
            at = when + (skews or {}).get(number, {}).get(index, 0.0)
            if at - BIT_EDGE / 2 <= points[-1][0]:
                raise BenchError(f"bit {index} changes twice within {BIT_EDGE * 1e12:.0f} ps near {at * 1e9:.3f} ns")
            points += [(at - BIT_EDGE / 2, level), (at + BIT_EDGE / 2, new)]
            level = new
        text = " ".join(f"{when * 1e12:.3f}p {{{value}*vdd}}" for when, value in points)
        lines.append(f"vd{index} d{index} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def bench_clock(falls, stop):
    """PWL bench clock for the bank, high at the start and falling at each of falls for half a hold."""
    points = [(0.0, 1)]
    for when in falls:
        points += [(when - BIT_EDGE / 2, 1), (when + BIT_EDGE / 2, 0),
                   (when + HOLD / 2 - BIT_EDGE / 2, 0), (when + HOLD / 2 + BIT_EDGE / 2, 1)]
    if points[-1][0] >= stop:
        raise BenchError("the bench clock runs past the end of the deck")
    text = " ".join(f"{when * 1e12:.3f}p {{{value}*vdd}}" for when, value in points)
    return f"vclock bank_clock 0 pwl({text})\n"


# ------------------------------------------------------------------------------
# Sweep of every code
# ------------------------------------------------------------------------------

def sweep_plan(codes):
    """Sources, windows [(code, start, end)], samples [(time, code)] and times of a deck stepping codes."""
    samples = [SETTLE + (index - 1) * HOLD + SAMPLE_PHASE + code * PERIOD / CODES
               for index, code in enumerate(codes)]
    changes = [(0.0, codes[0])] + [(when - SETUP, code) for when, code in zip(samples[1:], codes[1:])]
    windows = [(code, when + WINDOW, when + WINDOW + PERIOD) for code, when in zip(codes, samples)]
    stop = windows[-1][2] + 20e-12
    checks = [(when + CHECK, code) for code, when in zip(codes, samples)]
    return {"changes": changes, "falls": [FIRST_LOAD] + samples[1:], "windows": windows, "checks": checks,
            "tfrom": whole_periods(samples[0], stop), "tstop": stop, "stop": stop}


def sweep_decks(span=None):
    """(number, codes) of the sweep decks, only those holding a code of span = (first, last) when given."""
    decks = enumerate(split(list(range(CODES)), SWEEP_DECKS))
    return [(number, codes) for number, codes in decks if not span or (codes[0] <= span[1] and codes[-1] >= span[0])]


def whole_periods(start, stop):
    """The latest start of a whole number of periods ending at stop and beginning at or after start."""
    return stop - np.floor((stop - start) / PERIOD + 1e-9) * PERIOD


def split(codes, parts):
    size = -(-len(codes) // parts)
    return [codes[at:at + size] for at in range(0, len(codes), size)]


# ------------------------------------------------------------------------------
# Code steps across the quadrant boundaries
# ------------------------------------------------------------------------------

def probe_plan(boundary):
    """The first code of a code-step deck held, to find where its word clock rises."""
    below = (boundary - 1) % CODES
    return {"changes": [(0.0, below)], "tfrom": whole_periods(PROBE_FROM, PROBE_STOP), "tstop": PROBE_STOP}


def word_rise(waves, vdd):
    """Last rising edge of the probe's word clock, a word after the one before it."""
    rises = np.asarray(phase.crossings(waves["time"], waves["v(bank_clock)"], vdd / 2, +1))
    rises = rises[rises >= PROBE_FROM]
    if rises.size < 2:
        raise BenchError(f"the word clock rises {rises.size} times between {PROBE_FROM * 1e9:.2f} and "
                         f"{PROBE_STOP * 1e9:.2f} ns")
    spacing = rises[-1] - rises[-2]
    if abs(spacing - WORD) > SPACING * WORD:
        raise BenchError(f"the word clock's last rises are {spacing * 1e12:.1f} ps apart, not a word")
    return float(rises[-1])


def pulse_plan(boundary, rise):
    """Steps by 1 and 2, up and down, across boundary, with the bits skewed both ways at the bank input,
    launched from the word clock's rise found by the probe. The code moves on every word clock here, four
    times as often as the loop moves it."""
    if not PROBE_FROM <= rise < PROBE_STOP:
        raise BenchError(f"a word rise at {rise * 1e9:.3f} ns is outside the probe")
    below, above = (boundary - 1) % CODES, (boundary + 1) % CODES
    sequence = [below, boundary, below, above, below]
    launches = [rise + number * WORD + LAUNCH for number in range(1, len(sequence))]
    changes = [(0.0, below)] + list(zip(launches, sequence[1:]))
    skews = {}
    for number in range(1, len(sequence)):
        early = 0 if number % 2 else 1
        skews[number] = {index: -SKEW if index % 2 == early else SKEW for index in range(BITS)}
    start = launches[0] - SKEW
    stop = launches[-1] - LAUNCH + WORD / 2 + 4 * PERIOD
    return {"sequence": sequence, "changes": changes, "skews": skews, "start": start, "stop": stop,
            "tfrom": whole_periods(start, stop + 20e-12), "tstop": stop + 20e-12}


# ------------------------------------------------------------------------------
# Runs and their checks
# ------------------------------------------------------------------------------

def deck_text(plan):
    text = spice.set_variables(DECK.read_text(), {"tfrom": f"{plan['tfrom']:.6e}", "tstop": f"{plan['tstop']:.6e}"})
    return text


def run_part(name, folder, corner, changes, sources):
    """Log figures and waves of one deck; raises SimulationError or BenchError."""
    folder = spice.prepare(folder, corner, changes)
    (folder / "codes.spice").write_text(sources["codes"])
    started = time.monotonic()
    log = spice.run(deck_text(sources["plan"]), folder, "pi", outputs=("pi.raw",))
    seconds = time.monotonic() - started
    found = log_figures(log, sources["plan"]["tstop"])
    waves = spice.read_raw(folder / "pi.raw")
    missing = [key for key in WAVES if key not in waves]
    if missing:
        raise BenchError(f"pi.raw lacks {', '.join(missing)}")
    return found, waves, seconds


def log_figures(log, tstop):
    """Power figures and end time of one run's log; a missing figure or a short run is an error."""
    found = spice.figures(log)
    for key in ("interp_power_uw", "bank_power_uw", "end_s"):
        if key not in found:
            raise BenchError(f"the deck printed no {key}")
    if found["end_s"] < tstop - 1e-12:
        raise BenchError(f"the transient stopped at {found['end_s'] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
    return found


def retimed_code(waves, when, vdd):
    """The bank's output code at one instant; a bit between 20 and 80 % of vdd is an error."""
    code = 0
    for index in range(BITS):
        level = np.interp(when, waves["time"], waves[f"v(code{index})"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"retimed bit {index} at {level:.3f} V at {when * 1e9:.3f} ns")
        code |= int(level > vdd / 2) << index
    return code


def check_codes(waves, checks, vdd):
    """Each (time, code) must be the bank's output code at that time."""
    for when, code in checks:
        found = retimed_code(waves, when, vdd)
        if found != code:
            raise BenchError(f"retimed code {found} at {when * 1e9:.3f} ns, expected {code}")


def pulse_checks(waves, plan, vdd):
    """Bit changes far from every bank sample, and the retimed code of every word as launched."""
    samples = phase.crossings(waves["time"], waves["v(bank_clock)"], vdd / 2, -1)
    samples = np.asarray(samples)
    if len(samples) < len(plan["sequence"]):
        raise BenchError(f"{len(samples)} word clock falls for {len(plan['sequence'])} codes")
    for number, (when, _) in enumerate(plan["changes"][1:], start=1):
        for offset in set(plan["skews"][number].values()):
            nearest = np.min(np.abs(samples - (when + offset)))
            if nearest < GUARD:
                raise BenchError(f"a code bit moves {nearest * 1e12:.0f} ps from a bank sample")
    checks = []
    for when in samples:
        if when < plan["changes"][1][0] - 2 * WORD or when > plan["stop"] - 2 * PERIOD:
            continue
        launched = [code for start, code in plan["changes"] if start < when][-1]
        checks.append((when + 2 * PERIOD, launched))
    if len(checks) < len(plan["sequence"]) - 1:
        raise BenchError("too few bank samples inside the deck")
    check_codes(waves, checks, vdd)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def half_period(waves, windows, vdd):
    """(error in ps, code): the ck180 edge less half a period before the window's ck0 edge, signed, the
    largest by magnitude, so a late ck180 edge reads positive."""
    error, code = phase.half_period_error(waves["time"], waves["v(cks1)"], waves["v(cks0)"], vdd / 2, windows,
                                          PERIOD)
    return -error, code


def sweep_figures(parts, vdd):
    """Transfer, half period and power from the sweep decks' (plan, figures, waves)."""
    phases = range_phases([(plan, waves) for plan, _, waves in parts], vdd)
    half = []
    energy, span = 0.0, 0.0
    for plan, found, waves in parts:
        half.append(half_period(waves, plan["windows"], vdd))
        length = plan["tstop"] - plan["tfrom"]
        energy += found["interp_power_uw"] * length
        span += length
    if sorted(phases) != list(range(CODES)):
        raise BenchError(f"phases of {len(phases)} codes, not {CODES}")
    ordered = [phases[code] for code in range(CODES)]
    result = phase.transfer(list(range(CODES)), ordered, PERIOD * 1e12)
    worst, code = max(half, key=lambda item: abs(item[0]))
    return {"step_min_ps": result["step_min_ps"], "step_min_code": result["step_min_code"],
            "step_max_ps": result["step_max_ps"], "step_max_code": result["step_max_code"],
            "inl_ps": result["inl_ps"], "inl_code": result["inl_code"],
            "half_period_error_ps": abs(worst), "half_period_signed_ps": worst, "half_period_code": code,
            "power_uw": energy / span}, ordered


def range_figures(phases, first, last):
    """Steps from code first to code last, phases in ps by code. The INL needs the whole turn's end points,
    so a range gives its steps and their mean alone."""
    missing = [code for code in range(first, last + 1) if code not in phases]
    if missing:
        raise BenchError(f"no phase for codes {missing}")
    period = PERIOD * 1e12
    values = np.array([phases[code] for code in range(first, last + 1)])
    steps = (np.diff(values) + period / 2) % period - period / 2
    low, high = int(np.argmin(steps)), int(np.argmax(steps))
    return {"step_min_ps": float(steps[low]), "step_min_code": first + low,
            "step_max_ps": float(steps[high]), "step_max_code": first + high,
            "step_mean_ps": float(steps.mean())}


def range_phases(parts, vdd):
    """Phases in ps by code from the sweep decks' (plan, waves), each deck's retimed codes checked."""
    phases = {}
    for plan, waves in parts:
        check_codes(waves, plan["checks"], vdd)
        codes, values = phase.code_phases(waves["time"], waves["v(src0)"], waves["v(cks0)"], vdd / 2,
                                          plan["windows"], PERIOD)
        phases.update((int(code), float(value)) for code, value in zip(codes, values))
    return phases


def longest_pulse(time, wave, level, start, stop):
    """Longest time in s between consecutive crossings of level inside the window."""
    edges = np.sort(np.concatenate([phase.crossings(time, wave, level, +1), phase.crossings(time, wave, level, -1)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise BenchError("fewer than two clock edges in the pulse window")
    return float(np.max(np.diff(edges)))


def pulse_figures(parts, vdd):
    """Shortest pulse at the slicer clocks for each boundary, and the bank's power."""
    found, worst = {}, None
    power = []
    for boundary, plan, figures, waves in parts:
        pulse_checks(waves, plan, vdd)
        shortest, which = phase.min_pulse(waves["time"], {"ck0": waves["v(cks0)"], "ck180": waves["v(cks1)"]}, vdd / 2,
                                          plan["start"], plan["stop"])
        for label in ("cks0", "cks1"):
            longest = longest_pulse(waves["time"], waves[f"v({label})"], vdd / 2, plan["start"], plan["stop"])
            if longest > LONGEST * PERIOD:
                raise BenchError(f"{label} holds one level for {longest * 1e12:.1f} ps across boundary {boundary}, "
                                 "so a clock pulse was lost")
        name = "wrap" if boundary == 0 else str(boundary)
        found[f"min_pulse_{name}_ps"] = shortest
        if worst is None or shortest < worst[0]:
            worst = (shortest, boundary)
        power.append(figures["bank_power_uw"])
    found["min_pulse_ps"] = worst[0]
    found["min_pulse_boundary"] = worst[1]
    found["retime_power_uw"] = float(np.mean(power))
    return found


def main():
    args = arguments()
    changes = spice.parse_changes(args.at)
    only = args.only or "sweep,pulse"
    parts = [name for name in only.split(",") if name]
    if not parts or set(parts) - {"sweep", "pulse"}:
        print(f"failed: --only takes sweep, pulse or both, not {only}", file=sys.stderr)
        return 1
    span = None
    if args.codes is not None:
        try:
            span = code_range(args.codes)
        except BenchError as error:
            print(f"failed: {error}", file=sys.stderr)
            return 1
        if args.only is not None and parts != ["sweep"]:
            print(f"failed: --codes runs sweep decks alone, not {only}", file=sys.stderr)
            return 1
        parts = ["sweep"]
    jobs = max(1, min(args.jobs, SWEEP_DECKS))
    vdd = spice.corner_params(args.corner, changes)["vdd"]
    folder = Path(args.dir)

    # deck list, code steps first since each waits for its probe
    work = []
    if "pulse" in parts:
        work += [("pulse", boundary, None) for boundary in BOUNDARIES]
    if "sweep" in parts:
        for number, codes in sweep_decks(span):
            plan = sweep_plan(codes)
            sources = code_sources(plan["changes"], vdd) + bench_clock(plan["falls"], plan["stop"])
            work.append(("sweep", number, {"plan": plan, "codes": sources}))

    def pulse_sources(boundary):
        probe = probe_plan(boundary)
        _, waves, _ = run_part(f"probe{boundary}", folder / f"probe{boundary}", args.corner, changes,
                               {"plan": probe, "codes": code_sources(probe["changes"], vdd) + WORD_CLOCK})
        plan = pulse_plan(boundary, word_rise(waves, vdd))
        return {"plan": plan, "codes": code_sources(plan["changes"], vdd, plan["skews"]) + WORD_CLOCK}

    def attempt(item):
        kind, key, sources = item
        name = f"{kind}{key}"
        try:
            if kind == "pulse":
                sources = pulse_sources(key)
            found, waves, seconds = run_part(name, folder / name, args.corner, changes, sources)
            return (kind, key, sources), (found, waves, seconds), None
        except (spice.SimulationError, BenchError, phase.PhaseError) as error:
            return item, None, f"{name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(attempt, work))

    failures = [failure for _, _, failure in results if failure]
    timings = {f"{kind}{key}": done[2] for (kind, key, _), done, _ in results if done}
    found = {}

    # each part's figures when all of its decks ran
    for part in parts:
        if any(done is None for (kind, _, _), done, _ in results if kind == part):
            continue
        runs = [(key, sources["plan"], done) for (kind, key, sources), done, _ in results if kind == part]
        try:
            if part == "sweep" and span:
                phases = range_phases([(plan, done[1]) for _, plan, done in runs], vdd)
                figures = range_figures(phases, *span)
                (folder / "phases_ps.txt").write_text("".join(f"{code} {phases[code]:.4f}\n"
                                                              for code in range(span[0], span[1] + 1)))
            elif part == "sweep":
                figures, ordered = sweep_figures([(plan, done[0], done[1]) for _, plan, done in runs], vdd)
                (folder / "phases_ps.txt").write_text("".join(f"{code} {value:.4f}\n"
                                                              for code, value in enumerate(ordered)))
            else:
                figures = pulse_figures([(key, plan, done[0], done[1]) for key, plan, done in runs], vdd)
            found |= figures
        except (BenchError, phase.PhaseError, KeyError, ValueError) as error:
            failures.append(f"{part}: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timings.txt").write_text("".join(f"{name} {seconds:.0f} s\n" for name, seconds in timings.items()))
    found["cpu_minutes"] = spice.cpu_minutes()
    spice.print_figures(found)
    for name, seconds in timings.items():
        print(f"deck {name}: {seconds:.0f} s", file=sys.stderr)
    for line in failures:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
