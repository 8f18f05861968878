# ------------------------------------------------------------------------------
# checks.py                input checks shared by the measurements
# ------------------------------------------------------------------------------
import math
import numbers
from collections.abc import Mapping

import numpy as np


def count(name, value, least=0, error=ValueError):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise error(f"{name} must be an integer, not {value!r}")
    if value < least:
        raise error(f"{name} must be at least {least}, not {value}")
    return int(value)


def number(name, value, error=ValueError):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} must be a real number, not {value!r}")
    if not math.isfinite(value):
        raise error(f"{name} must be finite, not {value}")
    return float(value)


def positive(name, value, error=ValueError):
    value = number(name, value, error)
    if value <= 0:
        raise error(f"{name} must be positive, not {value}")
    return value


def vector(name, value, length=None, error=ValueError):
    if value is None:
        raise error(f"{name} is missing")
    if isinstance(value, (str, bytes, Mapping)):
        raise error(f"{name} must be an array, not {value!r}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not numeric") from cause
    if array.ndim != 1 or array.size == 0:
        raise error(f"{name} must be a non-empty 1-D array, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds values that are not finite")
    if length is not None and array.size != length:
        raise error(f"{name} has {array.size} points, the time axis {length}")
    return array


def time_axis(value, error=ValueError):
    time = vector("time", value, error=error)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise error("time must hold two or more strictly increasing points")
    return time


def bits(name, value, error=ValueError):
    array = vector(name, value, error=error)
    if np.any((array != 0) & (array != 1)):
        raise error(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)
