# ------------------------------------------------------------------------------
# eye.py                   inner eye of a waveform and of the summers
# ------------------------------------------------------------------------------
import numpy as np

from model import checks
from model.stimulus import UI

EYE_STEPS = 256


# ------------------------------------------------------------------------------
# Inner eye
# ------------------------------------------------------------------------------

def eye_heights(time, vdiff, ui, t_first, bits, steps=EYE_STEPS):
    """(phases, heights): the inner eye's height at steps phases in the UI, phase 0 at t_first."""
    time = checks.time_axis(time)
    vdiff = checks.vector("vdiff", vdiff, time.size)
    ui = checks.positive("ui", ui)
    t_first = checks.number("t_first", t_first)
    bits = checks.bits("bits", bits)
    steps = checks.count("steps", steps, least=64)
    if bits.all() or not bits.any():
        raise ValueError("bits must hold both ones and zeros")

    phases = np.arange(steps) / steps
    starts = t_first + np.arange(bits.size) * ui
    if starts[0] < time[0] or starts[-1] + phases[-1] * ui > time[-1]:
        raise ValueError("the bits run outside the waveform")
    samples = np.interp(starts[:, None] + phases[None, :] * ui, time, vdiff)
    return phases, samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)


def eye(time, vdiff, ui, t_first, bits, steps=EYE_STEPS):
    """Inner eye: (eye_height in the unit of vdiff, eye_centre in UI, eye_width in UI)."""
    phases, height = eye_heights(time, vdiff, ui, t_first, bits, steps)
    steps = phases.size
    best = int(np.argmax(height))
    if height[best] <= 0:
        return float(height[best]), float(phases[best]), 0.0

    # Open region around the best phase
    # The region stops at the ends of the UI, because a phase past them
    # belongs to the neighbouring bit.
    left = best
    while left > 0 and height[left - 1] > 0:
        left -= 1
    right = best
    while right < steps - 1 and height[right + 1] > 0:
        right += 1

    opening = phases[left]
    if left > 0:
        opening -= height[left] / (height[left] - height[left - 1]) / steps
    closing = phases[right]
    if right < steps - 1:
        closing += height[right] / (height[right] - height[right + 1]) / steps
    return float(height[best]), float((opening + closing) / 2), float(closing - opening)


# ------------------------------------------------------------------------------
# Both phases' summers
# ------------------------------------------------------------------------------

def composite(time, first, second, t_first, ui):
    """One waveform that is first in even UIs and second in odd ones, counted from t_first."""
    index = np.floor((time - t_first) / ui).astype(int)
    return np.where(index % 2 == 0, first, second)


def eye_waveform(time, phase0, phase1, sent, plan, sample_time, skip_ui=12):
    """Both phases' summers as one waveform, each UI from the phase that samples it; phase 0 samples the even bits.

    Returns (waveform, start, uis): start is where the first UI of the eye begins, half a UI ahead of its
    sampling instant, and uis are the indices of the bits from skip_ui on.
    """
    time = np.asarray(time, dtype=float)
    t_first = plan.start + sample_time - UI / 2
    last = int((time[-1] - t_first) / UI) - 1
    uis = np.arange(skip_ui, min(last, len(sent)))
    if uis.size == 0:
        raise ValueError(f"no bit is left for the eye after the first {skip_ui}")
    start = t_first + uis[0] * UI
    first, second = (phase0, phase1) if uis[0] % 2 == 0 else (phase1, phase0)
    return composite(time, first, second, start, UI), start, uis


def summer_eye(time, phase0, phase1, sent, plan, sample_time, skip_ui=12):
    """Inner eye of both phases' summers over the bits from skip_ui on.

    Returns (height, centre, width, uis): height in the summers' unit, centre and width in UI, and the indices
    of the bits in the eye.
    """
    waveform, start, uis = eye_waveform(time, phase0, phase1, sent, plan, sample_time, skip_ui)
    height, centre, width = eye(np.asarray(time, dtype=float), waveform, UI, start, np.asarray(sent)[uis])
    return height, centre, width, uis
