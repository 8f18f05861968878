# ------------------------------------------------------------------------------
# test_prbs_check.py       PRBS checker unit cases
# ------------------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge

TIME_LIMIT_US = 100
PERIOD_PS     = 2560
TAPS          = {7: (7, 6), 31: (31, 28)}
FULL          = 0xFFFF_FFFF


def level(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._path} is {value}"
    return int(value)


def prbs_words(order, count, seed=1):
    """Words of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), bit 0 earliest, from a random start state."""
    generator = random.Random(seed)
    bits = [0] * order
    while not any(bits):
        bits = [generator.randrange(2) for _ in range(order)]
    far, near = TAPS[order]
    while len(bits) < order + 32 * count:
        bits.append(bits[-far] ^ bits[-near])
    stream = bits[order:]
    return [sum(bit << n for n, bit in enumerate(stream[32 * k: 32 * k + 32])) for k in range(count)]


class Checker:
    def __init__(self, dut):
        self.dut = dut

    async def reset(self, prbs31):
        dut = self.dut
        dut.rst_n.value = 0
        dut.enable.value = 0
        dut.prbs31.value = int(prbs31)
        dut.reseed.value = 0
        dut.word_valid.value = 0
        dut.word.value = 0
        self.clock = Clock(dut.clk, PERIOD_PS, unit="ps")
        self.clock.start(start_high=False)
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        for name in ("locked", "error_seen", "errors", "bits"):
            assert level(getattr(dut, name)) == 0, f"{name} not reset"
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)
        dut.enable.value = 1

    async def feed(self, word, valid=1, reseed=0):
        """Inputs set at a falling edge; outputs at the next falling edge."""
        dut = self.dut
        dut.word.value = word
        dut.word_valid.value = valid
        dut.reseed.value = reseed
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return {name: level(getattr(dut, name)) for name in ("locked", "error_seen", "errors", "bits")}

    async def feed_all(self, words):
        return [await self.feed(word) for word in words]

    def stop(self):
        self.clock.stop()


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def locks_on_prbs7_and_prbs31(dut):
    """Lock after the seed word and two clean words, no error, 32 bits counted a word after lock."""
    checker = Checker(dut)
    for order in (7, 31):
        for seed in (1, 2, 3):
            await checker.reset(prbs31=order == 31)
            outputs = await checker.feed_all(prbs_words(order, 120, seed))
            assert [row["locked"] for row in outputs[:4]] == [0, 0, 1, 1], f"PRBS{order} seed {seed}"
            assert all(row["locked"] for row in outputs[2:])
            assert all(row["errors"] == 0 and row["error_seen"] == 0 for row in outputs)
            assert [row["bits"] for row in outputs[2:6]] == [0, 32, 64, 96]
            assert outputs[-1]["bits"] == 32 * (len(outputs) - 3)
            checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def gaps_in_word_valid(dut):
    """Cycles without a word change nothing."""
    checker = Checker(dut)
    await checker.reset(prbs31=True)
    words = prbs_words(31, 40, 5)
    locked_after = None
    for index, word in enumerate(words):
        idle = await checker.feed(0xDEAD_BEEF, valid=0)
        row = await checker.feed(word)
        assert row["errors"] == 0 and row["error_seen"] == 0 and idle["error_seen"] == 0
        if row["locked"] and locked_after is None:
            locked_after = index
    assert locked_after == 2
    assert row["bits"] == 32 * (len(words) - 3)
    checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def wrong_polynomial_never_locks(dut):
    checker = Checker(dut)
    for order, prbs31 in ((31, False), (7, True)):
        await checker.reset(prbs31=prbs31)
        outputs = await checker.feed_all(prbs_words(order, 100, 7))
        assert not any(row["locked"] for row in outputs), f"PRBS{order} stream locked with prbs31={prbs31}"
        assert outputs[-1]["bits"] == 0 and outputs[-1]["errors"] == 0
        checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def refuses_stuck_streams(dut):
    """A stuck-at-zero stream offers only all-zero seeds and never locks; stuck at one never locks either."""
    checker = Checker(dut)
    for prbs31 in (False, True):
        for word in (0, FULL):
            await checker.reset(prbs31=prbs31)
            outputs = await checker.feed_all([word] * 100)
            assert not any(row["locked"] for row in outputs), f"stuck at {word:08x} locked, prbs31={prbs31}"
            assert outputs[-1]["bits"] == 0 and outputs[-1]["errors"] == 0
            checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def zero_seed_then_stream(dut):
    """Zero words before a stream delay the lock to the first nonzero seed and no further."""
    checker = Checker(dut)
    for order in (7, 31):
        await checker.reset(prbs31=order == 31)
        outputs = await checker.feed_all([0] * 5 + prbs_words(order, 10, 11))
        assert [row["locked"] for row in outputs] == [0] * 7 + [1] * 8, f"PRBS{order}"
        checker.stop()


# ------------------------------------------------------------------------------
# Error counting
# ------------------------------------------------------------------------------
ERROR_PATTERNS = (
    ("single", 1 << 5),
    ("adjacent pair", 0b11 << 12),
    ("first bit", 1 << 0),
    ("last bit", 1 << 31),
    ("first and last", 1 << 0 | 1 << 31),
    ("three apart", 1 << 2 | 1 << 17 | 1 << 29),
)


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def counts_each_wrong_bit_once(dut):
    """Exactly the injected errors, in both polynomials, with one error_seen cycle per errored word."""
    checker = Checker(dut)
    for order in (7, 31):
        await checker.reset(prbs31=order == 31)
        words = prbs_words(order, 8 + 6 * len(ERROR_PATTERNS) + 4, 21)
        outputs = await checker.feed_all(words[:8])
        assert outputs[-1]["locked"] == 1
        total = 0
        position = 8
        for name, pattern in ERROR_PATTERNS:
            row = await checker.feed(words[position] ^ pattern)
            total += bin(pattern).count("1")
            assert row["error_seen"] == 1, f"PRBS{order} {name}: error_seen low"
            assert row["errors"] == total, f"PRBS{order} {name}: {row['errors']} counted, {total} injected"
            for word in words[position + 1: position + 6]:
                row = await checker.feed(word)
                assert row["error_seen"] == 0, f"PRBS{order} {name}: error seen in a clean word after it"
                assert row["errors"] == total, f"PRBS{order} {name}: counted again in a clean word"
                assert row["locked"] == 1
            position += 6
        assert row["bits"] == 32 * (position - 3)
        checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def errors_in_consecutive_words(dut):
    checker = Checker(dut)
    await checker.reset(prbs31=False)
    words = prbs_words(7, 16, 23)
    await checker.feed_all(words[:4])
    seen = []
    for index, word in enumerate(words[4:10]):
        row = await checker.feed(word ^ (1 << (index * 5)) if index < 3 else word)
        seen.append(row["error_seen"])
    assert seen == [1, 1, 1, 0, 0, 0]
    assert row["errors"] == 3
    checker.stop()


# ------------------------------------------------------------------------------
# Seeding
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def mismatch_before_lock_reseeds(dut):
    """An error before lock re-seeds; one inside the next seed costs one more word."""
    checker = Checker(dut)
    for order in (7, 31):
        for bit, lock_index in ((0, 3), (31, 4)):
            await checker.reset(prbs31=order == 31)
            words = prbs_words(order, 10, 31)
            words[1] ^= 1 << bit
            outputs = await checker.feed_all(words)
            locked = [row["locked"] for row in outputs]
            assert locked == [0] * lock_index + [1] * (10 - lock_index), f"PRBS{order} error at bit {bit}: {locked}"
            assert outputs[-1]["errors"] == 0
            checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def reseed_and_enable(dut):
    """reseed drops lock and keeps counts until the next lock clears them; enable low clears at once."""
    checker = Checker(dut)
    await checker.reset(prbs31=True)
    words = prbs_words(31, 30, 41)
    await checker.feed_all(words[:5])
    row = await checker.feed(words[5] ^ 0b101)
    assert row["errors"] == 2

    row = await checker.feed(words[6], reseed=1)
    assert row["locked"] == 0 and row["errors"] == 2
    outputs = await checker.feed_all(words[7:11])
    assert [item["locked"] for item in outputs] == [0, 0, 1, 1]
    assert outputs[1]["errors"] == 2, "counts cleared before the new lock"
    assert outputs[2]["errors"] == 0 and outputs[2]["bits"] == 0
    assert outputs[3]["bits"] == 32

    checker.dut.enable.value = 0
    row = await checker.feed(words[11])
    assert row == {"locked": 0, "error_seen": 0, "errors": 0, "bits": 0}
    checker.dut.enable.value = 1
    outputs = await checker.feed_all(words[12:16])
    assert [item["locked"] for item in outputs] == [0, 0, 1, 1]
    checker.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def polynomial_change_drops_lock(dut):
    checker = Checker(dut)
    await checker.reset(prbs31=False)
    words = prbs_words(7, 12, 51)
    outputs = await checker.feed_all(words[:4])
    assert outputs[-1]["locked"] == 1
    checker.dut.prbs31.value = 1
    row = await checker.feed(words[4])
    assert row["locked"] == 0
    checker.stop()


# ------------------------------------------------------------------------------
# Saturation
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def counters_saturate(dut):
    """Counters forced near the top stop at all ones and do not wrap."""
    checker = Checker(dut)
    await checker.reset(prbs31=False)
    words = prbs_words(7, 12, 61)
    await checker.feed_all(words[:4])

    # forced below the top, then an exact sum still below it
    dut.errors.value = Force(FULL - 8)
    dut.bits.value = Force(FULL - 95)
    dut.word_valid.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.errors.value = Release()
    dut.bits.value = Release()
    row = await checker.feed(words[4] ^ 0b111)
    assert row["errors"] == FULL - 5 and row["bits"] == FULL - 63

    # over the top
    row = await checker.feed(words[5] ^ (0xFF << 8))
    assert row["errors"] == FULL and row["bits"] == FULL - 31
    row = await checker.feed(words[6] ^ 1)
    assert row["errors"] == FULL and row["bits"] == FULL
    row = await checker.feed(words[7])
    assert row["errors"] == FULL and row["bits"] == FULL
    checker.stop()
