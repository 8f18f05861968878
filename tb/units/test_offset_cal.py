# ------------------------------------------------------------------------------
# test_offset_cal.py       offset_cal against four behavioural slicers
# ------------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import FallingEdge

from loop_slices import TRIM_MV, Latency, OffsetSlicers, bring_up

SLICERS = ("d0", "d1", "e0", "e1")
TRIALS = 9
WORDS_PER_TRIAL = 18
LIMIT_CYCLES = 1000


def trims(dut):
    return [getattr(dut, f"trim_{name}").value.to_signed() for name in SLICERS]


async def calibrate(dut, slicers, gap=0.0, seed=5):
    """Pulse start, feed words until done. Returns (trims, failed, fail, valid words used)."""
    gaps = random.Random(seed)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    assert dut.busy.value == 1 and dut.done.value == 0 and dut.fail.value == 0
    assert trims(dut) == [0, 0, 0, 0]

    latency = Latency(2, trims(dut))
    used = 0
    for _ in range(LIMIT_CYCLES):
        applied = latency(trims(dut))
        data, error = slicers.words(applied)
        valid = int(gaps.random() >= gap)
        dut.word_valid.value = valid
        dut.data_word.value = data
        dut.err_word.value = error
        used += valid and dut.busy.value == 1
        await FallingEdge(dut.clk)
        if dut.done.value == 1:
            break
    else:
        raise AssertionError("no done within the cycle limit")
    dut.word_valid.value = 0
    assert dut.busy.value == 0
    dut._log.info("trims %s failed %s after %d words", trims(dut), dut.failed.value, used)
    return trims(dut), int(dut.failed.value), int(dut.fail.value), used


async def start(dut):
    await bring_up(dut, start=0, word_valid=0, data_word=0, err_word=0)


def nearest(offset_mv):
    return round(offset_mv / TRIM_MV)


# ------------------------------------------------------------------------------
# Offsets in range
# ------------------------------------------------------------------------------

@cocotb.test()
async def offsets_converge_to_the_nearest_code(dut):
    await start(dut)
    sets = ([20, -35, 0, 20], [-35, 0, 20, -35], [0, 20, -35, 0], [20, 0, -35, 20])
    for seed, offsets in enumerate(sets):
        result, failed, fail, used = await calibrate(dut, OffsetSlicers(offsets, seed=seed))
        # The search alone ends on the code below the crossing, the final comparison moves it to the nearest
        for name, offset, code in zip(SLICERS, offsets, result):
            assert code == nearest(offset), f"{name} offset {offset} mV ended at {code}"
        assert (failed, fail) == (0, 0)
        assert used == TRIALS * WORDS_PER_TRIAL


@cocotb.test()
async def gaps_in_the_words_are_not_counted(dut):
    await start(dut)
    offsets = [20, -35, 0, 20]
    result, failed, fail, used = await calibrate(dut, OffsetSlicers(offsets, seed=11), gap=0.3)
    assert [abs(code - nearest(offset)) <= 1 for offset, code in zip(offsets, result)] == [True] * 4
    assert (failed, fail) == (0, 0)
    assert used == TRIALS * WORDS_PER_TRIAL


@cocotb.test()
async def results_hold_until_the_next_start(dut):
    await start(dut)
    result, _, _, _ = await calibrate(dut, OffsetSlicers([20, -35, 0, 20], seed=3))
    for _ in range(40):
        dut.word_valid.value = 1
        dut.data_word.value = 0xFFFFFFFF
        dut.err_word.value = 0
        await FallingEdge(dut.clk)
        assert trims(dut) == result and dut.done.value == 1 and dut.busy.value == 0


@cocotb.test()
async def offsets_near_the_ends_pass(dut):
    await start(dut)
    # The last two end at -64 reading more ones than zeros there
    offsets = [93.0, -94.5, -95.5, -95.5]
    result, failed, fail, _ = await calibrate(dut, OffsetSlicers(offsets, seed=4))
    assert [abs(code - nearest(offset)) <= 1 for offset, code in zip(offsets, result)] == [True] * 4
    assert result[2:] == [-64, -64]
    assert (failed, fail) == (0, 0)


# ------------------------------------------------------------------------------
# Offsets beyond the range, wrong trim sign, stuck inputs
# ------------------------------------------------------------------------------

@cocotb.test()
async def offset_beyond_range_fails_at_either_end(dut):
    await start(dut)
    base = [20, -35, 0, 20]
    for slicer in range(4):
        for offset, end in ((110.0, 63), (-110.0, -64)):
            offsets = list(base)
            offsets[slicer] = offset
            result, failed, fail, _ = await calibrate(dut, OffsetSlicers(offsets, seed=slicer))
            assert fail == 1 and failed == 1 << slicer, f"{SLICERS[slicer]} at {offset} mV: failed {failed:04b}"
            assert result[slicer] == end
            for other in set(range(4)) - {slicer}:
                assert abs(result[other] - nearest(offsets[other])) <= 1


@cocotb.test()
async def wrong_trim_sign_ends_at_an_end_and_fails(dut):
    await start(dut)
    offsets = [20, -35, 0, 20]
    for slicer in range(4):
        signs = [1, 1, 1, 1]
        signs[slicer] = -1
        result, failed, fail, _ = await calibrate(dut, OffsetSlicers(offsets, signs=signs, seed=20 + slicer))
        assert fail == 1 and failed == 1 << slicer, f"{SLICERS[slicer]} reversed: failed {failed:04b}"
        assert result[slicer] in (63, -64)


@cocotb.test()
async def stuck_slicers_fail(dut):
    await start(dut)
    result, failed, fail, _ = await calibrate(dut, OffsetSlicers([0] * 4, stuck=0))
    assert (result, failed, fail) == ([-64] * 4, 0xF, 1)
    result, failed, fail, _ = await calibrate(dut, OffsetSlicers([0] * 4, stuck=1))
    assert (result, failed, fail) == ([63] * 4, 0xF, 1)
