# ------------------------------------------------------------------------------
# test_lms.py              lms against a sampled channel and set words
# ------------------------------------------------------------------------------
import statistics

import cocotb
from cocotb.triggers import FallingEdge

from loop_slices import Latency, TapChannel, bring_up, pack

H0, H1, H2 = 42.0, 12.0, 3.0


async def start(dut):
    await bring_up(dut, enable=0, load=0, vga_init=16, tap_init=0, hold_vga=0, hold_tap=0, word_valid=0,
                   data_word=0, err_word=0, prev_bit_valid=0)


def codes(dut):
    return int(dut.vga.value), dut.tap.value.to_signed()


async def load(dut, vga, tap):
    dut.vga_init.value = vga
    dut.tap_init.value = tap & 0x7F
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0


async def run_channel(dut, channel, cycles):
    """Close the loop around the channel. Returns the codes after each decision, settled per cycle and settled
    after each decision."""
    dut.enable.value = 1
    latency = Latency(2, codes(dut))
    decisions, settled, settled_at_decision = [], [], []
    for cycle in range(cycles):
        vga, w = latency(codes(dut))
        dut.data_word.value, dut.err_word.value = channel.words(vga, w)
        dut.word_valid.value = 1
        dut.prev_bit_valid.value = int(cycle > 0)
        await FallingEdge(dut.clk)
        if dut.update.value == 1:
            decisions.append(codes(dut))
            settled_at_decision.append(int(dut.settled.value))
        settled.append(int(dut.settled.value))
    dut.word_valid.value = 0
    return decisions, settled, settled_at_decision


async def feed(dut, words, prev_bit_valid=1):
    """Feed set (data, error) words. Returns the cycles at which update was seen."""
    dut.enable.value = 1
    updates = []
    for index, (data, error) in enumerate(words):
        dut.data_word.value = data
        dut.err_word.value = error
        dut.word_valid.value = 1
        dut.prev_bit_valid.value = prev_bit_valid
        await FallingEdge(dut.clk)
        if dut.update.value == 1:
            updates.append(index)
    dut.word_valid.value = 0
    return updates


def mean_codes(decisions, last=160):
    vga = statistics.fmean(code[0] for code in decisions[-last:])
    w = statistics.fmean(code[1] for code in decisions[-last:])
    return vga, w


def settle_rule(loaded, decisions, span=2):
    """Settled after each decision: the last two windows of 8 decisions each spanned at most span codes in both
    loops, counting the code at the start of the window, and neither code sits at an end."""
    values = [loaded] + decisions
    quiet = [(False, False), (False, False)]
    expected = []
    for index in range(1, len(values)):
        if index % 8 == 0:
            window = values[index - 8:index + 1]
            spans = [max(code[loop] for code in window) - min(code[loop] for code in window) for loop in (0, 1)]
            quiet = [quiet[1], (spans[0] <= span, spans[1] <= span)]
        vga, w = values[index]
        expected.append(int(all(vga_quiet for vga_quiet, _ in quiet) and all(tap_quiet for _, tap_quiet in quiet)
                            and vga not in (1, 31) and abs(w) != 63))
    return expected


# ------------------------------------------------------------------------------
# Convergence on the channel
# ------------------------------------------------------------------------------

@cocotb.test()
async def gain_and_tap_converge_from_above_and_below(dut):
    await start(dut)
    # Starts stay where the tap can't flip decisions at the starting gain
    for seed, (vga, tap) in enumerate(((31, -30), (31, 40), (12, 0), (14, 24))):
        channel = TapChannel(H0, H1, H2, seed=seed)
        await load(dut, vga, tap)
        decisions, settled, settled_at_decision = await run_channel(dut, channel, 1600)
        vga_mean, w_mean = mean_codes(decisions)
        vga_goal = channel.vga_for_target()
        w_goal = channel.tap_for_cursor(vga_mean)
        dut._log.info("from %d, %d: vga %.2f (goal %.2f), w %.2f (goal %.2f), %d decisions, settled %.2f",
                      vga, tap, vga_mean, vga_goal, w_mean, w_goal, len(decisions), sum(settled) / len(settled))
        assert abs(vga_mean - vga_goal) <= 1.0
        assert abs(w_mean - w_goal) <= 1.0
        assert settled_at_decision == settle_rule((vga, tap), decisions)
        assert sum(settled[-800:]) > 0


@cocotb.test()
async def tap_moves_towards_h1_of_either_sign(dut):
    await start(dut)
    # The gain is held near its goal so that only the tap's vote moves a code
    dut.hold_vga.value = 1
    for seed, h1 in enumerate((H1, -H1)):
        channel = TapChannel(H0, h1, H2, seed=60 + seed)
        await load(dut, 20, 0)
        decisions, _, _ = await run_channel(dut, channel, 400)
        w_mean = mean_codes(decisions, last=40)[1]
        w_goal = channel.tap_for_cursor(20)
        direction = "towards" if abs(w_mean - w_goal) < abs(w_goal) else "away from"
        dut._log.info("h1 %+.0f mV: tap %.2f (goal %.2f), %d decisions", h1, w_mean, w_goal, len(decisions))
        assert abs(w_mean - w_goal) <= 1.5, \
            f"tap went {direction} h1: 0 to {w_mean:.1f} for h1 {h1:+.0f} mV, goal {w_goal:.1f}"
    dut.hold_vga.value = 0


@cocotb.test()
async def swapped_tap_sign_runs_to_an_end(dut):
    await start(dut)
    # A tap step small enough that the whole tap range never flips a decision, so the loop runs away cleanly
    for seed, tap in enumerate((0, 20, -20)):
        channel = TapChannel(H0, H1, H2, tap_mv=0.5, seed=40 + seed, tap_sign=-1)
        await load(dut, 20, tap)
        decisions, settled, _ = await run_channel(dut, channel, 1200)
        assert decisions[-1][1] == 63
        assert sum(settled) == 0


@cocotb.test()
async def gain_short_of_target_is_not_settled(dut):
    await start(dut)
    await load(dut, 20, 0)
    decisions, settled, _ = await run_channel(dut, TapChannel(5.0, 1.0, 0.0, seed=7), 600)
    assert decisions[-1][0] == 31
    assert sum(settled) == 0


@cocotb.test()
async def holds_freeze_the_loops_and_count_as_settled(dut):
    await start(dut)
    dut.hold_vga.value = 1
    dut.hold_tap.value = 1
    await load(dut, 25, 5)
    decisions, settled, _ = await run_channel(dut, TapChannel(H0, H1, H2, seed=8), 300)
    assert len(decisions) > 40
    assert set(decisions) == {(25, 5)}
    assert settled == [1] * len(settled)

    dut.hold_tap.value = 0
    await load(dut, 22, 0)
    channel = TapChannel(H0, H1, H2, seed=9)
    decisions, settled, _ = await run_channel(dut, channel, 1600)
    assert {code[0] for code in decisions} == {22}
    assert abs(mean_codes(decisions)[1] - channel.tap_for_cursor(22)) <= 1.0
    assert sum(settled[-800:]) > 0

    dut.hold_vga.value = 0
    dut.hold_tap.value = 1
    await load(dut, 22, 10)
    decisions, settled, _ = await run_channel(dut, channel, 1600)
    assert {code[1] for code in decisions} == {10}
    assert abs(mean_codes(decisions)[0] - channel.vga_for_target()) <= 1.0
    assert sum(settled[-800:]) > 0
    dut.hold_tap.value = 0


# ------------------------------------------------------------------------------
# Set words: window, vote signs, bit 0, clamps
# ------------------------------------------------------------------------------

def ones_at(positions, error_positions=()):
    data = pack([int(n in positions) for n in range(32)])
    error = pack([int(n in error_positions) for n in range(32)])
    return data, error


# Eight ones, each with a zero before it, all above the target
SPARSE = tuple(range(1, 32, 4))


@cocotb.test()
async def fewer_than_64_samples_make_no_step(dut):
    await start(dut)
    await load(dut, 16, 0)
    words = [ones_at(SPARSE, SPARSE)] * 7 + [ones_at(SPARSE[:7], SPARSE[:7])]
    assert await feed(dut, words) == []
    assert codes(dut) == (16, 0)
    assert await feed(dut, [ones_at(SPARSE[:1], SPARSE[:1])]) == [0]
    assert codes(dut) == (15, -1)

    # Exactly 64 in eight words
    assert await feed(dut, [ones_at(SPARSE, SPARSE)] * 8) == [7]
    assert codes(dut) == (14, -2)


@cocotb.test()
async def vote_signs(dut):
    await start(dut)
    await load(dut, 16, 0)
    pairs = tuple(range(0, 32, 4))
    seconds = tuple(n + 1 for n in pairs)
    cases = (
        # above target after a zero: gain down, tap down
        ([ones_at(SPARSE, SPARSE)] * 8, (-1, -1)),
        # below target after a zero: gain up, tap up
        ([ones_at(SPARSE)] * 8, (1, 1)),
        # above target after a one: tap up
        ([ones_at(pairs + seconds, seconds)] * 8, (0, 1)),
        # below target after a one: tap down
        ([ones_at(pairs + seconds, pairs)] * 8, (0, -1)),
    )
    for words, (vga_step, tap_step) in cases:
        before = codes(dut)
        updates = await feed(dut, words)
        assert len(updates) >= 1
        after = codes(dut)
        steps = len(updates)
        assert after == (before[0] + vga_step * steps, before[1] + tap_step * steps), f"{before} to {after}"


@cocotb.test()
async def zero_sum_decides_without_a_step(dut):
    await start(dut)
    await load(dut, 16, 0)
    half = SPARSE[::2]
    updates = await feed(dut, [ones_at(SPARSE, half)] * 8)
    assert updates == [7]
    assert codes(dut)[0] == 16


@cocotb.test()
async def bit_zero_uses_the_previous_word(dut):
    await start(dut)
    await load(dut, 16, 0)
    # Bit 31 is a one below target after a zero, bit 0 a one above target after bit 31
    word = ones_at((0, 31), (0,))
    updates = await feed(dut, [word] * 32, prev_bit_valid=1)
    assert updates == [31]
    assert codes(dut) == (16, 1)

    # Without the previous bit only bit 31 votes: gain up, tap up, after 64 words
    updates = await feed(dut, [word] * 64, prev_bit_valid=0)
    assert updates == [63]
    assert codes(dut) == (17, 2)


@cocotb.test()
async def codes_clamp_at_the_ends(dut):
    await start(dut)
    above = [ones_at(SPARSE, SPARSE)] * 16
    below = [ones_at(SPARSE)] * 16
    await load(dut, 1, -63)
    await feed(dut, above)
    assert codes(dut) == (1, -63)
    await load(dut, 31, 63)
    await feed(dut, below)
    assert codes(dut) == (31, 63)
    await load(dut, 0, -64)
    assert codes(dut) == (1, -63)


@cocotb.test()
async def disabled_loop_makes_no_decision(dut):
    await start(dut)
    await load(dut, 16, 0)
    dut.enable.value = 0
    for _ in range(40):
        dut.data_word.value, dut.err_word.value = ones_at(SPARSE, SPARSE)
        dut.word_valid.value = 1
        await FallingEdge(dut.clk)
        assert dut.update.value == 0
    assert codes(dut) == (16, 0)

    # A part window is dropped while disabled
    assert await feed(dut, [ones_at(SPARSE, SPARSE)] * 7) == []
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    assert await feed(dut, [ones_at(SPARSE, SPARSE)] * 8) == [7]
