# ------------------------------------------------------------------------------
# measure.py               lane bit streams, eye, energy and means
# ------------------------------------------------------------------------------
from collections.abc import Mapping

import numpy as np

from model import checks
from model.stimulus import PRBS7_PERIOD

# Demux outputs in UI order within one clk_word beat, earliest first
UI_MAP = ("data0[0]", "data1[0]", "data0[1]", "data1[1]",
          "data0[2]", "data1[2]", "data0[3]", "data1[3]")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _count(name, value, least=0):
    return checks.count(name, value, least)


def _number(name, value):
    return checks.number(name, value)


def _positive(name, value):
    return checks.positive(name, value)


def _vector(name, value, length=None):
    return checks.vector(name, value, length)


def _time(value):
    return checks.time_axis(value)


def _bits(name, value):
    return checks.bits(name, value)


def _window(time, value, t_start, t_stop):
    """Points of value inside [t_start, t_stop], with both ends interpolated."""
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty or outside "
                         f"the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, time, value)], value[inside],
                             [np.interp(t_stop, time, value)]))
    return times, values


def _trapezoid(times, values):
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


# ------------------------------------------------------------------------------
# Received bits
# ------------------------------------------------------------------------------

def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, linearly interpolated."""
    below = clock < threshold
    at = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - clock[at]) / (clock[at + 1] - clock[at])
    return time[at] + fraction * (time[at + 1] - time[at])


def sample_words(time, waveforms, clk_word, vdd, skip=0, names=UI_MAP):
    """Received bits in UI order, sampled at every rising clk_word edge after the first skip."""
    time = _time(time)
    clock = _vector("clk_word", clk_word, time.size)
    vdd = _positive("vdd", vdd)
    skip = _count("skip", skip)
    if not isinstance(waveforms, Mapping) or len(names) != len(UI_MAP) or len(set(names)) != len(names):
        raise ValueError(f"need {len(UI_MAP)} distinct demux outputs in UI order")
    missing = [name for name in names if name not in waveforms]
    if missing:
        raise ValueError(f"missing demux outputs: {', '.join(missing)}")
    outputs = [_vector(name, waveforms[name], time.size) for name in names]

    edges = rising_edges(time, clock, vdd / 2)[skip:]
    if edges.size == 0:
        raise ValueError(f"no rising clk_word edge after skipping {skip}")

    samples = np.array([np.interp(edges, time, output) for output in outputs])
    return (samples.T > vdd / 2).astype(np.uint8).reshape(-1)


def align_errors(received, sent, min_bits=PRBS7_PERIOD):
    """(errors, compared_bits, offset) at the offset into sent that matches best, earliest on a tie."""
    received = _bits("received", received)
    sent = _bits("sent", sent)
    min_bits = _count("min_bits", min_bits, least=1)
    if received.size < min_bits:
        raise ValueError(f"{received.size} received bits, at least {min_bits} needed")
    if received.size > sent.size:
        raise ValueError(f"{received.size} received bits but only {sent.size} sent")

    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = np.count_nonzero(windows != received, axis=1)
    offset = int(np.argmin(errors))
    return int(errors[offset]), int(received.size), offset


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def height_at(phases, heights, phase):
    """Inner eye height at phase (UI, within the scanned UI), interpolated between scanned phases."""
    phases = _vector("phases", phases)
    heights = _vector("heights", heights, phases.size)
    phase = _number("phase", phase)
    if not phases[0] <= phase <= phases[-1]:
        raise ValueError(f"phase {phase:g} UI lies outside the scan, {phases[0]:g} to {phases[-1]:g} UI")
    return float(np.interp(phase, phases, heights))


def peak_phase(phases, heights, within=0.05):
    """Middle of the top of the eye, UI: halfway between the first and the last phase whose height is
    within a fraction within of the tallest. The slicers' kickback cuts a dip into the top and leaves a
    hump either side, a millivolt or two apart, so the tallest phase alone jumps from one to the other."""
    heights = _vector("heights", heights)
    phases = _vector("phases", phases, heights.size)
    if heights.max() <= 0:
        raise ValueError("the eye is closed at every phase")
    top = np.flatnonzero(heights >= heights.max() * (1 - within))
    return float((phases[top[0]] + phases[top[-1]]) / 2)


def sampling_offset_ui(sample_phase_ui, eye_centre_ui):
    """Sample phase less eye centre, wrapped to [-0.5, 0.5) UI; positive is late."""
    offset = _number("sample_phase_ui", sample_phase_ui) - _number("eye_centre_ui", eye_centre_ui)
    return (offset + 0.5) % 1.0 - 0.5


# ------------------------------------------------------------------------------
# Power and averages
# ------------------------------------------------------------------------------

def energy_per_bit(time, current, vdd, t_start, t_stop, bits):
    """Supply energy per bit in J from the ngspice branch current of the supply source.

    ngspice gives a voltage source's branch current flowing into its positive
    terminal, so a supply that delivers power reads negative. The current is
    taken as ngspice gives it, and a window in which the supply does not
    deliver energy on balance is refused, because that means the wrong source
    or a flipped sign.
    """
    time = _time(time)
    current = _vector("current", current, time.size)
    vdd = _positive("vdd", vdd)
    bits = _count("bits", bits, least=1)

    times, drawn = _window(time, -current, t_start, t_stop)
    energy = vdd * _trapezoid(times, drawn)
    if energy <= 0:
        raise ValueError(f"the supply delivers {energy:.3g} J in the window; "
                         "pass the ngspice branch current of the supply source unchanged")
    return energy / bits


def mean_in_window(time, value, t_start, t_stop):
    """Trapezoidal time average of value over [t_start, t_stop]."""
    time = _time(time)
    value = _vector("value", value, time.size)
    times, values = _window(time, value, t_start, t_stop)
    return _trapezoid(times, values) / (times[-1] - times[0])
