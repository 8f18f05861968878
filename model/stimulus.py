# ------------------------------------------------------------------------------
# stimulus.py              bit patterns and driver edges of the lane
# ------------------------------------------------------------------------------
import numpy as np

from model import checks

UI           = 80e-12
SWING        = 0.8          # Vppd into 100 ohm
EDGE         = 20e-12       # 20-80 %
RAMP         = EDGE / 0.6
PRBS7_PERIOD = 127
SENT_STATE   = 0x7F
# Each aggressor runs its own generator, seed and frequency offset, so neither is a copy or a sum of the
# victim's PRBS7 or of the other.
AGGRESSORS = (("agg1", 9, 0x0A5, +100e-6), ("agg2", 11, 0x59B, -100e-6))    # label, PRBS order, state, ppm


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

# ITU-T O.150 generators x^order + x^tap + 1
PRBS_TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18}


def prbs(count, order, state):
    """PRBS of the given order: x[n] = x[n-order] xor x[n-tap], with x[n-1] in bit 0 of the state."""
    count = checks.count("count", count, least=1)
    if order not in PRBS_TAPS:
        raise ValueError(f"no PRBS generator of order {order!r}; orders are {sorted(PRBS_TAPS)}")
    state = checks.count("state", state, least=1)
    mask = (1 << order) - 1
    if state > mask:
        raise ValueError(f"state must fit in {order} bits, not {state:#x}")
    tap = PRBS_TAPS[order]

    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1)."""
    return prbs(count, 7, state)


# ------------------------------------------------------------------------------
# Driver edges
# ------------------------------------------------------------------------------

def nrz_points(bits, ui, start, ramp, stop):
    """Corner points of an NRZ waveform of +-1 that sits at 0 until start."""
    times, levels = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        edge = start + index * ui
        if edge + ramp / 2 > stop:
            break
        target = 1.0 if bit else -1.0
        if target != level:
            times += [edge - ramp / 2, edge + ramp / 2]
            levels += [level, target]
            level = target
    times.append(stop)
    levels.append(level)
    return np.array(times), np.array(levels)
