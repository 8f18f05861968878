# ------------------------------------------------------------------------------
# test_ctle_sweep.py       ctle_sweep against eyes known per CTLE code
# ------------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import FallingEdge

from loop_slices import CodeEye, Latency, bring_up

ADAPT_FIRST = 48
ADAPT_STEPS = 12
TIE         = 8
UPDATE_EVERY = 4
LIMIT_CYCLES = 6000


async def start(dut):
    await bring_up(dut, start=0, word_valid=0, data_word=0, err_word=0, lms_update=0)


async def sweep(dut, eye, gap=0.0, seed=3):
    """Run one sweep with an LMS stand-in that decides every few words while adapt is high. Returns a record of
    codes under test, LMS decisions per code and the outputs at done."""
    gaps = random.Random(seed)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    latency = Latency(2, (0, 0, 0))
    order, decisions = [], {}
    since_update = 0
    for _ in range(LIMIT_CYCLES):
        code = int(dut.ctle.value)
        adapt = int(dut.adapt.value)
        scanning = int(dut.scanning.value)
        assert not (adapt and scanning)
        if adapt and (not order or order[-1] != code):
            order.append(code)

        applied_code, applied_level, _ = latency((code, int(dut.level.value), scanning))
        valid = int(gaps.random() >= gap)
        dut.data_word.value, dut.err_word.value = eye.words(applied_code, applied_level)
        dut.word_valid.value = valid

        since_update += adapt
        update = int(adapt and since_update >= UPDATE_EVERY)
        if update:
            since_update = 0
            decisions[code] = decisions.get(code, 0) + 1
        dut.lms_update.value = update

        await FallingEdge(dut.clk)
        if dut.done.value == 1:
            break
    else:
        raise AssertionError("no done within the cycle limit")
    dut.word_valid.value = 0
    dut.lms_update.value = 0
    result = {
        "order": order,
        "decisions": decisions,
        "code": int(dut.best_code.value),
        "ctle": int(dut.ctle.value),
        "score": int(dut.best_score.value),
        "fail": int(dut.fail.value),
        "busy": int(dut.busy.value),
    }
    dut._log.info("chose %d, score %d, fail %d", result["code"], result["score"], result["fail"])
    assert result["ctle"] == result["code"] and result["busy"] == 0
    return result


def smoothed(scores):
    """(s[c-1] + 2 s[c] + s[c+1]) // 4, the end codes repeated."""
    return [(scores[max(code - 1, 0)] + 2 * scores[code] + scores[min(code + 1, 15)]) // 4 for code in range(16)]


def expected(eye, tie=TIE):
    scores = smoothed([eye.score(code) for code in range(16)])
    best = max(scores)
    chosen = max(code for code in range(16) if scores[code] >= best - tie)
    return chosen, best


def flat_eyes(inner_by_code, main=40):
    return [(main, inner) for inner in inner_by_code]


RISE_AND_FALL = [10, 12, 14, 16, 18, 20, 22, 24, 26, 30, 24, 20, 16, 12, 8, 4]


# ------------------------------------------------------------------------------
# Choice of code
# ------------------------------------------------------------------------------

@cocotb.test()
async def picks_the_best_score_in_either_order(dut):
    await start(dut)
    # Reversed, the peak's higher neighbour comes within TIE after smoothing
    for eyes, best_code in ((flat_eyes(RISE_AND_FALL), 9), (flat_eyes(RISE_AND_FALL[::-1]), 7)):
        eye = CodeEye(eyes, seed=best_code)
        result = await sweep(dut, eye)
        assert (result["code"], result["score"]) == expected(eye) == (best_code, 175)
        assert result["ctle"] == best_code and result["fail"] == 0 and result["busy"] == 0
        assert result["order"] == list(range(16))
        assert result["decisions"] == {code: ADAPT_STEPS if code else ADAPT_FIRST for code in range(16)}


@cocotb.test()
async def best_at_either_end_of_the_range(dut):
    await start(dut)
    rising = [8 + 2 * code for code in range(16)]
    for inner, best_code in ((rising, 15), (rising[::-1], 0)):
        eye = CodeEye(flat_eyes(inner), seed=best_code)
        result = await sweep(dut, eye)
        assert (result["code"], result["score"]) == expected(eye)
        assert result["code"] == best_code


@cocotb.test()
async def equal_scores_take_the_higher_code(dut):
    await start(dut)
    inner = [10] * 16
    inner[5] = inner[11] = 30
    eye = CodeEye(flat_eyes(inner), seed=2)
    assert smoothed([eye.score(code) for code in range(16)])[5::6] == [128, 128]
    result = await sweep(dut, eye)
    assert (result["code"], result["score"]) == (11, 128)


@cocotb.test()
async def scores_within_tie_take_the_higher_code(dut):
    await start(dut)
    for plateau, score, chosen in (((32, 23), 184, 13), ((39, 28), 183, 9)):
        eyes = flat_eyes([10] * 16)
        eyes[8:11] = [(40, 30)] * 3         # 192, the best
        eyes[12:15] = [plateau] * 3         # the best less TIE, then one under
        eye = CodeEye(eyes, seed=4)
        assert smoothed([eye.score(code) for code in range(16)])[9::4] == [192, score]
        result = await sweep(dut, eye)
        assert (result["code"], result["score"]) == (chosen, 192)


@cocotb.test()
async def one_low_sample_in_a_trial_leaves_the_inner_eye(dut):
    await start(dut)
    eyes = flat_eyes(RISE_AND_FALL)
    plain = await sweep(dut, CodeEye(eyes, seed=9))
    assert (plain["code"], plain["score"]) == expected(CodeEye(eyes)) == (9, 175)

    # One one at level 0 in every 4 words is one a trial, and one in every 2 words is two
    single = await sweep(dut, CodeEye(eyes, seed=9, outlier_every=4))
    assert (single["code"], single["score"]) == (plain["code"], plain["score"])
    double = await sweep(dut, CodeEye(eyes, seed=9, outlier_every=2))
    assert double["score"] < plain["score"] and double["fail"] == 1


@cocotb.test()
async def gain_does_not_move_the_choice(dut):
    await start(dut)
    inner = [6, 8, 10, 12, 14, 15, 16, 17, 18, 21, 18, 17, 16, 15, 14, 12]
    eyes = flat_eyes(inner, main=30)
    plain = await sweep(dut, CodeEye(eyes, seed=5))
    assert (plain["code"], plain["score"]) == expected(CodeEye(eyes)) == (9, 166)

    # Twice the gain above code 9 doubles the inner eye there, past that of code 9, but not the score
    gains = [1] * 10 + [2] * 6
    eye = CodeEye(eyes, gains=gains, seed=6)
    assert eye.levels(10)[1] > eye.levels(9)[1]
    result = await sweep(dut, eye)
    assert (result["code"], result["score"]) == (plain["code"], plain["score"])

    # Gain dither between two codes of the front end at every code
    gains = [random.Random(7).choice((1, 2)) for _ in range(16)]
    result = await sweep(dut, CodeEye(eyes, gains=gains, seed=8))
    assert (result["code"], result["score"]) == (9, 166)


@cocotb.test()
async def gaps_in_the_words_are_not_counted(dut):
    await start(dut)
    eye = CodeEye(flat_eyes(RISE_AND_FALL), seed=9)
    result = await sweep(dut, eye, gap=0.3)
    assert (result["code"], result["score"]) == expected(eye)


# ------------------------------------------------------------------------------
# Floor and missing eyes
# ------------------------------------------------------------------------------

@cocotb.test()
async def scores_under_the_floor_fail(dut):
    await start(dut)
    eye = CodeEye([(63, 22)] * 16, seed=10)
    assert eye.score(0) == 89
    result = await sweep(dut, eye)
    assert (result["fail"], result["score"]) == (1, 89)

    eyes = [(63, 22)] * 16
    eyes[3:6] = [(54, 19)] * 3
    eye = CodeEye(eyes, seed=11)
    assert eye.score(4) == 90 and smoothed([eye.score(code) for code in range(16)])[4] == 90
    result = await sweep(dut, eye)
    assert (result["fail"], result["score"]) == (0, 90)


@cocotb.test()
async def closed_or_missing_eyes_fail(dut):
    await start(dut)
    for eye in (CodeEye([(0, 0)] * 16), CodeEye([(40, 0)] * 16), CodeEye([(40, 30)] * 16, stuck=0)):
        result = await sweep(dut, eye)
        assert (result["fail"], result["score"]) == (1, 0)
