# ------------------------------------------------------------------------------
# loop_slices.py           behavioural receiver slices for the loop unit tests
# ------------------------------------------------------------------------------
import math
import random
from collections import deque

from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

PERIOD_PS = 2560
TRIM_MV = 1.5
TARGET_CODES = 44
WORD_BITS = 32


def interleave(even, odd):
    """Word from 16 phase-0 and 16 phase-1 samples, bit n = UI n."""
    word = 0
    for index in range(16):
        word |= (even[index] & 1) << (2 * index)
        word |= (odd[index] & 1) << (2 * index + 1)
    return word


def pack(bits):
    word = 0
    for index, bit in enumerate(bits):
        word |= (bit & 1) << index
    return word


async def bring_up(dut, **inputs):
    """Hold reset for three cycles with the given inputs, release on a falling edge."""
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


class Latency:
    """Codes reach the slice this many words after the logic changes them."""

    def __init__(self, words, initial):
        self.line = deque([initial] * words)

    def __call__(self, codes):
        self.line.append(codes)
        return self.line.popleft()


# ------------------------------------------------------------------------------
# Four slicers with offsets (offset calibration)
# ------------------------------------------------------------------------------

class OffsetSlicers:
    """Muted slicers d0, d1, e0, e1. A slicer reads one when its offset plus noise exceeds sign * trim * TRIM_MV, so
    the trim that cancels an offset is offset / TRIM_MV. A sign of -1 models a trim that acts the wrong way."""

    def __init__(self, offsets_mv, signs=(1, 1, 1, 1), noise_mv=2.0, seed=1, stuck=None):
        self.offsets = list(offsets_mv)
        self.signs = list(signs)
        self.noise = noise_mv
        self.stuck = stuck
        self.random = random.Random(seed)

    def samples(self, slicer, trim):
        if self.stuck is not None:
            return [self.stuck] * 16
        threshold = self.signs[slicer] * trim * TRIM_MV
        return [int(self.offsets[slicer] + self.random.gauss(0.0, self.noise) > threshold) for _ in range(16)]

    def words(self, trims):
        data = interleave(self.samples(0, trims[0]), self.samples(1, trims[1]))
        error = interleave(self.samples(2, trims[2]), self.samples(3, trims[3]))
        return data, error


# ------------------------------------------------------------------------------
# Sampled channel with gain and one DFE tap (LMS)
# ------------------------------------------------------------------------------

def gain(vga):
    """Front-end gain, 0.9 dB a code, unity at code 16."""
    return 10 ** ((vga - 16) * 0.9 / 20)


class TapChannel:
    """Cursors h0, h1, h2 in mV ahead of the gain, a DFE tap of tap_mv a code that subtracts w * tap_mv from the
    summer for a decided one (tap_sign = -1 adds it instead), a data slicer at 0 and an error slicer at the target.
    """

    def __init__(self, h0, h1, h2, tap_mv=1.5, target_mv=TARGET_CODES * TRIM_MV, noise_mv=2.0, seed=1,
                 tap_sign=1):
        self.cursors = (h0, h1, h2)
        self.tap_mv = tap_mv
        self.target = target_mv
        self.noise = noise_mv
        self.tap_sign = tap_sign
        self.random = random.Random(seed)
        self.sent = [1, -1]
        self.decided = 0

    def vga_for_target(self):
        """Fractional gain code that puts h0 at the target."""
        return 16 + 20 * math.log10(self.target / self.cursors[0]) / 0.9

    def tap_for_cursor(self, vga):
        """Fractional tap that cancels h1 at the given gain code."""
        return gain(vga) * self.cursors[1] / self.tap_mv

    def words(self, vga, w):
        h0, h1, h2 = self.cursors
        scale = gain(vga)
        data, error = [], []
        for _ in range(WORD_BITS):
            symbol = 1 if self.random.getrandbits(1) else -1
            summer = scale * (h0 * symbol + h1 * self.sent[-1] + h2 * self.sent[-2])
            summer -= self.tap_sign * w * self.tap_mv * (1 if self.decided else -1)
            summer += self.random.gauss(0.0, self.noise)
            self.sent = [self.sent[-1], symbol]
            self.decided = int(summer > 0)
            data.append(self.decided)
            error.append(int(summer > self.target))
        return pack(data), pack(error)


# ------------------------------------------------------------------------------
# Eye per CTLE code (sweep)
# ------------------------------------------------------------------------------

class CodeEye:
    """Every decided one lands, in error slicer codes, at main + 0.5 + s * (main - inner) with s drawn from
    (-1, 0, 0, 1), so the threshold scan finds main and inner exactly. Both scale with the gain of the code.
    """

    def __init__(self, eyes, gains=None, noise=0.05, seed=1, stuck=None, outlier_every=None):
        self.eyes = eyes
        self.gains = gains or [1] * 16
        self.noise = noise
        self.stuck = stuck
        self.random = random.Random(seed)
        self.outlier_every = outlier_every      # words; the first one of such a word lands at level 0
        self.count = 0

    def levels(self, code):
        main, inner = self.eyes[code]
        return main * self.gains[code], inner * self.gains[code]

    def score(self, code):
        main, inner = self.levels(code)
        main, inner = min(main, 63), min(inner, 63)
        if main == 0:
            return 0
        return min(255, (256 * inner) // main)

    def words(self, code, level):
        if self.stuck is not None:
            word = 0xFFFFFFFF if self.stuck else 0
            return word, word
        main, inner = self.levels(code)
        self.count += 1
        outlier = self.outlier_every is not None and self.count % self.outlier_every == 0
        data, error = [], []
        for _ in range(WORD_BITS):
            one = self.random.getrandbits(1)
            data.append(one)
            if one:
                spread = self.random.choice((-1, 0, 0, 1))
                sample = main + 0.5 + spread * (main - inner) + self.random.gauss(0.0, self.noise)
                if outlier:
                    sample, outlier = 0.0, False
                error.append(int(sample > level))
            else:
                error.append(0)
        return pack(data), pack(error)
