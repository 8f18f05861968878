# ------------------------------------------------------------------------------
# trim.py                  slicer trim search and threshold measurement
# ------------------------------------------------------------------------------
import math
import re

import numpy as np

BITS = 7
LOWEST = -(1 << (BITS - 1))
HIGHEST = (1 << (BITS - 1)) - 1


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Offset calibration
# ------------------------------------------------------------------------------

def search(decide, bits=BITS):
    """Largest signed code at which the slicer still reads a one, by successive approximation.

    decide(code) is True when the slicer reads a one at zero input (ones density above
    50 %), which asks for a higher code. Raises TrimError when the search ends at either
    end of the range without a crossing.
    """
    lowest = -(1 << (bits - 1))
    highest = (1 << (bits - 1)) - 1
    result = 0
    for bit in reversed(range(bits)):
        trial = result | (1 << bit)
        if decide(trial + lowest):
            result = trial
    code = result + lowest

    if code == highest:
        raise TrimError(f"the slicer reads ones up to the top code {code}")
    if code == lowest and not decide(lowest):
        raise TrimError(f"the slicer reads zeros down to the bottom code {lowest}")
    return code


def calibrate(decide, distance, bits=BITS):
    """Trim code after the search, the nearer to the crossing of the last code and the next.

    distance(code) is how far the slicer sits from its crossing at that code, such as
    the magnitude of its input-referred offset or of its ones density less 50 %.
    """
    code = search(decide, bits)
    above = code + 1
    return code if distance(code) <= distance(above) else above


# ------------------------------------------------------------------------------
# Threshold measurement
# ------------------------------------------------------------------------------

def bisect(decide_at, low, high, resolution, limit=0.4):
    """Input at which decide_at(x) turns from False to True, by bisection.

    The bracket is first checked and widened, doubling away from the failing end, until
    its ends differ; a bracket wider than limit raises TrimError.
    """
    if not low < high:
        raise TrimError(f"bracket {low} to {high} is empty")
    while decide_at(low):
        low -= high - low
        if high - low > limit:
            raise TrimError("no zero decision below the bracket")
    while not decide_at(high):
        high += high - low
        if high - low > limit:
            raise TrimError("no one decision above the bracket")

    while high - low > resolution:
        middle = (low + high) / 2
        if decide_at(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def crossing(evaluate, guess, step, tolerance, limit=0.4, iterations=60):
    """Zero of evaluate(x), a signal rising with x that may saturate, by false position.

    A bracket is stepped out from guess, doubling each time, and then closed by the
    Illinois rule, which halves the weight of an end that is kept twice running.
    """
    a, fa = guess, evaluate(guess)
    if fa == 0:
        return a
    direction = -1.0 if fa > 0 else 1.0
    b = a + direction * step
    fb = evaluate(b)
    while fb != 0 and math.copysign(1, fb) == math.copysign(1, fa):
        a, fa = b, fb
        step *= 2
        b = a + direction * step
        if abs(b - guess) > limit:
            raise TrimError(f"no crossing within {limit} of {guess}")
        fb = evaluate(b)
    if fb == 0:
        return b

    kept = 0
    previous = None
    for _ in range(iterations):
        x = (a * fb - b * fa) / (fb - fa)
        if abs(b - a) < tolerance or (previous is not None and abs(x - previous) < tolerance / 4):
            return x
        previous = x
        fx = evaluate(x)
        if fx == 0:
            return x
        if math.copysign(1, fx) == math.copysign(1, fb):
            b, fb = x, fx
            if kept == -1:
                fa /= 2
            kept = -1
        else:
            a, fa = x, fx
            if kept == 1:
                fb /= 2
            kept = 1
    raise TrimError(f"no convergence to {tolerance} after {iterations} steps")


def largest_step(thresholds):
    """Largest threshold change between adjacent codes, signed by direction of largest magnitude."""
    values = np.asarray(thresholds, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise TrimError("a step table needs two or more finite thresholds")
    steps = np.diff(values)
    return float(steps[np.argmax(np.abs(steps))])


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^\s*(N\w*)\s", re.I)


def subcircuit(text, name):
    """Lines of one .subckt, from its header to its .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise TrimError(f"no subcircuit {name}")
    return match.group(0)


def devices(body):
    """Name, fins and fingers of every transistor in a subcircuit body."""
    found = []
    for line in body.split("\n"):
        if not DEVICE.match(line):
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.I)
        fingers = re.search(r"\bnf\s*=\s*(\d+)\b", line, re.I)
        if not fins or not fingers or int(fins[1]) < 1 or int(fingers[1]) < 1:
            raise TrimError(f"no fin or finger count on '{line.strip()}'")
        found.append((DEVICE.match(line)[1], int(fins[1]), int(fingers[1])))
    if not found:
        raise TrimError("no transistors in the subcircuit")
    return found


def offsets(found, vt_sigma, seed):
    """Threshold offset in volts for each device, sigma scaled by 1/sqrt(nfin x nf)."""
    if not vt_sigma > 0:
        raise TrimError(f"vt_sigma {vt_sigma} is not positive")
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, vt_sigma / math.sqrt(fins * fingers)))
            for name, fins, fingers in found}


def with_offsets(body, shifts):
    """Subcircuit body with delvtrand on each device; a positive delvtrand lowers |Vt|."""
    lines = []
    for line in body.split("\n"):
        match = DEVICE.match(line)
        if match and match[1] in shifts:
            line = f"{line.rstrip()} delvtrand={-shifts[match[1]]:.6e}"
        lines.append(line)
    return "\n".join(lines)
