# ------------------------------------------------------------------------------
# phase.py                 interpolator phase, steps, INL and pulses
# ------------------------------------------------------------------------------
import numbers
from collections import Counter
from collections.abc import Mapping

import numpy as np

from model import checks

CODES            = 128
SETTLED_PS       = 0.5     # widest spread of one window's edges
PERIOD_TOLERANCE = 0.01    # reference edge spacing against the period, relative
PS               = 1e12


class PhaseError(ValueError):
    """A waveform, window or turn that cannot be measured."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value):
    return checks.number(name, value, PhaseError)


def _positive(name, value):
    return checks.positive(name, value, PhaseError)


def _code(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise PhaseError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _vector(name, value, length=None):
    return checks.vector(name, value, length, PhaseError)


def _time(value):
    return checks.time_axis(value, PhaseError)


def _wave(name, value, time, level):
    wave = _vector(name, value, time.size)
    if not wave.min() <= level <= wave.max():
        raise PhaseError(f"level {level:g} lies outside {name}, {wave.min():g} to {wave.max():g}")
    return wave


def _span(time, t_start, t_end, what="window"):
    t_start = _number("t_start", t_start)
    t_end = _number("t_end", t_end)
    if not time[0] <= t_start < t_end <= time[-1]:
        raise PhaseError(f"{what} {t_start:g} to {t_end:g} s is empty or outside "
                         f"the waveform ({time[0]:g} to {time[-1]:g} s)")
    return t_start, t_end


def _windows(time, windows):
    if windows is None or isinstance(windows, (str, bytes, Mapping)):
        raise PhaseError(f"windows must be a list of (code, t_start, t_end), not {windows!r}")
    try:
        rows = list(windows)
    except TypeError as error:
        raise PhaseError("windows must be a list of (code, t_start, t_end)") from error
    if not rows:
        raise PhaseError("no windows")

    checked = []
    for row in rows:
        try:
            code, t_start, t_end = row
        except (TypeError, ValueError) as error:
            raise PhaseError(f"window {row!r} is not (code, t_start, t_end)") from error
        code = _code("code", code)
        checked.append((code, *_span(time, t_start, t_end, f"window of code {code}")))
    return checked


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _transitions(time, wave, level):
    """Times at which wave passes level, in order, and whether each one rises.

    A sample exactly at level counts as high, so a wave that only touches the
    level gives a pulse of zero width rather than none.
    """
    high = wave >= level
    at = np.flatnonzero(high[:-1] != high[1:])
    fraction = (level - wave[at]) / (wave[at + 1] - wave[at])
    return time[at] + fraction * (time[at + 1] - time[at]), high[at + 1]


def _direction(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or value not in (1, -1):
        raise PhaseError(f"direction must be +1 (rising) or -1 (falling), not {value!r}")
    return int(value)


def crossings(time, wave, level, direction):
    """Times in s at which wave rises (+1) or falls (-1) through level, linearly interpolated."""
    time = _time(time)
    level = _number("level", level)
    wave = _wave("wave", wave, time, level)
    direction = _direction(direction)

    times, rising = _transitions(time, wave, level)
    return times[rising == (direction > 0)]


def _inside(edges, t_start, t_end):
    return edges[(edges >= t_start) & (edges <= t_end)]


def _latest(starts, edges, period, name):
    """The latest of starts at or before each edge, which must lie within a period of it."""
    index = np.searchsorted(starts, edges, side="right") - 1
    if index.min() < 0:
        raise PhaseError(f"an edge at {edges[np.argmin(index)]:g} s comes before the first edge of {name}")
    latest = starts[index]
    gap = edges - latest
    if gap.max() > period * (1 + PERIOD_TOLERANCE):
        raise PhaseError(f"{name} has no rising edge within a period before {edges[np.argmax(gap)]:g} s")
    return latest


# ------------------------------------------------------------------------------
# Phase against code
# ------------------------------------------------------------------------------

def code_phases(time, reference, clock, level, windows, period):
    """(codes, phases in ps): the mean phase of clock's rising edges in each window, from the latest
    rising edge of reference before each and modulo period, in window order."""
    time = _time(time)
    level = _number("level", level)
    reference = _wave("reference", reference, time, level)
    clock = _wave("clock", clock, time, level)
    period = _positive("period", period)
    windows = _windows(time, windows)

    # Reference edges one period apart
    # Every spacing is checked, because a period off by a factor of 2 would
    # otherwise still give phases that look plausible.
    starts = crossings(time, reference, level, +1)
    spacing = np.diff(starts)
    wrong = np.abs(spacing - period) > PERIOD_TOLERANCE * period
    if wrong.any():
        raise PhaseError(f"reference edges are {spacing[wrong][0] * PS:.3f} ps apart, "
                         f"the period is {period * PS:.3f} ps")
    edges = crossings(time, clock, level, +1)

    codes, phases = [], []
    for code, t_start, t_end in windows:
        inside = _inside(edges, t_start, t_end)
        if inside.size == 0:
            raise PhaseError(f"no rising clock edge in the window of code {code}")
        delay = inside - _latest(starts, inside, period, "reference")

        # Edges either side of a reference edge are unwrapped about the first
        # one, so that they average to the reference edge and not to half a
        # period away from it.
        delay = delay[0] + (delay - delay[0] + period / 2) % period - period / 2
        spread = (delay.max() - delay.min()) * PS
        if spread > SETTLED_PS:
            raise PhaseError(f"the clock edges of code {code} spread over {spread:.3f} ps, "
                             f"more than {SETTLED_PS} ps, so the code has not settled")

        phase = delay.mean() % period * PS
        codes.append(code)
        phases.append(0.0 if phase >= period * PS else phase)
    return np.array(codes, dtype=int), np.array(phases)


def _turn_codes(value):
    if value is None or isinstance(value, (str, bytes, Mapping)):
        raise PhaseError(f"codes must be an array of integers, not {value!r}")
    array = np.asarray(value)
    if array.ndim != 1 or array.size == 0:
        raise PhaseError(f"codes must be a non-empty 1-D array, not of shape {array.shape}")
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise PhaseError(f"codes must be integers, not {array.dtype}")

    counts = Counter(int(code) for code in array)
    outside = sorted(code for code in counts if not 0 <= code < CODES)
    repeated = sorted(code for code, count in counts.items() if count > 1)
    missing = sorted(set(range(CODES)) - set(counts))
    if outside:
        raise PhaseError(f"codes outside 0 to {CODES - 1}: {outside}")
    if repeated:
        raise PhaseError(f"codes repeated in the turn: {repeated}")
    if missing:
        raise PhaseError(f"codes missing from the turn: {missing}")
    return array.astype(int)


def transfer(codes, phases_ps, period_ps):
    """Steps and end-point INL of one whole turn of codes 0 to 127, phases in ps modulo period_ps.

    Step k runs from code k to code k + 1, and step 127 from code 127 to code 0
    one period later. Each step is the signed difference nearest zero modulo
    the period. The end-point line runs from code 0 to code 0 one period later.
    """
    codes = _turn_codes(codes)
    phases = _vector("phases_ps", phases_ps, codes.size)
    period = _positive("period_ps", period_ps)

    phases = phases[np.argsort(codes)] % period
    steps = (np.diff(phases, append=phases[0] + period) + period / 2) % period - period / 2
    turns = steps.sum() / period
    if abs(turns - 1) > 0.25:
        raise PhaseError(f"the phase turns {turns:.2f} times over the codes, not once")

    unwrapped = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    deviation = unwrapped - (phases[0] + np.arange(CODES) * period / CODES)
    step_min = int(np.argmin(steps))
    step_max = int(np.argmax(steps))
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "step_min_ps":   float(steps[step_min]),
        "step_min_code": step_min,
        "step_max_ps":   float(steps[step_max]),
        "step_max_code": step_max,
        "inl_ps":        float(abs(deviation[worst])),
        "inl_code":      worst,
        "phases_ps":     unwrapped,
        "steps_ps":      steps,
    }


# ------------------------------------------------------------------------------
# ck180 against ck0
# ------------------------------------------------------------------------------

def half_period_error(time, clock0, clock180, level, windows, period):
    """(error in ps, code): the rising edge of clock180 less half a period after the latest rising edge
    of clock0, signed, the largest by magnitude over every edge of every window."""
    time = _time(time)
    level = _number("level", level)
    clock0 = _wave("clock0", clock0, time, level)
    clock180 = _wave("clock180", clock180, time, level)
    period = _positive("period", period)
    windows = _windows(time, windows)

    starts = crossings(time, clock0, level, +1)
    edges = crossings(time, clock180, level, +1)

    worst, worst_code = None, None
    for code, t_start, t_end in windows:
        inside = _inside(edges, t_start, t_end)
        if inside.size == 0:
            raise PhaseError(f"no rising clock180 edge in the window of code {code}")
        errors = (inside - _latest(starts, inside, period, "clock0") - period / 2) * PS
        error = errors[np.argmax(np.abs(errors))]
        if worst is None or abs(error) > abs(worst):
            worst, worst_code = float(error), code
    return worst, worst_code


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def min_pulse(time, waves, level, t_start, t_end):
    """(width in ps, "name high" or "name low"): the shortest pulse between consecutive crossings of
    level that both lie inside the window, over every wave."""
    time = _time(time)
    if not isinstance(waves, Mapping) or not waves:
        raise PhaseError(f"waves must map names to waves, not {waves!r}")
    level = _number("level", level)
    t_start, t_end = _span(time, t_start, t_end)

    shortest, label = None, None
    for name, value in waves.items():
        wave = _wave(str(name), value, time, level)
        times, rising = _transitions(time, wave, level)
        keep = (times >= t_start) & (times <= t_end)
        times, rising = times[keep], rising[keep]
        if times.size < 2:
            raise PhaseError(f"{name} crosses {level:g} {times.size} times in the window, "
                             "so no whole pulse lies in it")

        widths = np.diff(times) * PS
        index = int(np.argmin(widths))
        if shortest is None or widths[index] < shortest:
            shortest = float(widths[index])
            label = f"{name} {'high' if rising[index] else 'low'}"
    return shortest, label
