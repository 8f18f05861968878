# ------------------------------------------------------------------------------
# codes.py                 gain staging and model against transistors
# ------------------------------------------------------------------------------
import math

import numpy as np

from model.stimulus import UI

TOP_CODE    = 31
BOTTOM_CODE = 1                  # code 0 mutes the front end
PULSE_SPAN  = (-4 * UI, 16 * UI)  # around the transistor pulse's peak


def _finite(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _record(name, time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise ValueError(f"{name}: time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{name} holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time must rise strictly")
    return time, value


# ------------------------------------------------------------------------------
# Gain staging
# ------------------------------------------------------------------------------

def gain_headroom(receiver, vga):
    """(above, below) in dB: the top code's gain over the found code's, and the found code's over code 1's.

    Gains are the front end's transfer at the receiver's lowest measured frequency.
    """
    if vga not in receiver.frontend:
        raise ValueError(f"gain code {vga!r} was not measured")
    level = {code: 20 * math.log10(abs(receiver.frontend[code][0])) for code in (TOP_CODE, vga, BOTTOM_CODE)}
    return level[TOP_CODE] - level[vga], level[vga] - level[BOTTOM_CODE]


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def pulse_error_pct(model_time, model, time, transistor, span=PULSE_SPAN):
    """Largest model error over the transistor pulse's span, in percent of the transistor peak.

    Both records are (time from the isolated one's launch, response); the model is read at the transistor's
    time points from span[0] before the transistor peak to span[1] after it.
    """
    model_time, model = _record("model pulse", model_time, model)
    time, transistor = _record("transistor pulse", time, transistor)
    at = int(np.argmax(np.abs(transistor)))
    peak = transistor[at]
    if peak <= 0:
        raise ValueError(f"the transistor pulse peaks at {peak:g} V, not above zero")
    low, high = time[at] + span[0], time[at] + span[1]
    if low < time[0] or high > time[-1] or low < model_time[0] or high > model_time[-1]:
        raise ValueError(f"the pulse span {low * 1e9:.3f} to {high * 1e9:.3f} ns is not covered by both records")
    inside = (time >= low) & (time <= high)
    error = np.abs(np.interp(time[inside], model_time, model) - transistor[inside])
    return float(error.max() / peak * 100)


def eye_error_pct(model, transistor):
    """|model - transistor| / transistor in percent, of an eye height or width."""
    model = _finite("model eye", model)
    transistor = _finite("transistor eye", transistor)
    if transistor <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor:g}), so no agreement can be taken")
    return abs(model - transistor) / transistor * 100
