# ------------------------------------------------------------------------------
# test_lane.py             lane deck, stimulus and phase composite
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from model import eye  # noqa: E402
from model.stimulus import prbs7  # noqa: E402
from wickfin import lane, measure, stimulus  # noqa: E402

UI = lane.UI


def pwl_points(text):
    body = text.split("pwl(", 1)[1].split(")", 1)[0].replace("+", " ")
    words = body.split()
    times = [float(word.rstrip("p")) * 1e-12 for word in words[0::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


# Driver

def test_driver_starts_at_common_mode_then_swings_0v8_differential():
    text = stimulus.driver("tx", "txp", "txn", [1, 0, 0, 1], UI, UI, 6 * UI)
    lines = text.split("\n")
    positive = next(i for i, line in enumerate(lines) if line.startswith("vtxp"))
    negative = next(i for i, line in enumerate(lines) if line.startswith("vtxn"))
    times_p, volts_p = pwl_points("\n".join(lines[positive:negative]))
    times_n, volts_n = pwl_points("\n".join(lines[negative:]))
    differential = lambda t: np.interp(t, times_p, volts_p) - np.interp(t, times_n, volts_n)  # noqa: E731
    assert differential(0.5 * UI) == pytest.approx(0.0, abs=0)
    # open circuit 1.6 Vppd, so 0.8 Vppd into 100 ohm
    assert differential(1.5 * UI) == pytest.approx(0.8, abs=1e-9)
    assert differential(2.5 * UI) == pytest.approx(-0.8, abs=1e-9)
    assert differential(4.5 * UI) == pytest.approx(0.8, abs=1e-9)
    assert "rtxp tx_op txp 50" in text and "rtxn tx_on txn 50" in text


def test_driver_edges_are_20ps_between_20_and_80_percent():
    times, levels = stimulus.nrz_points([0, 1], UI, UI, stimulus.RAMP, 4 * UI)
    edge = np.interp([-0.6, 0.6], levels[3:5], times[3:5])
    assert edge[1] - edge[0] == pytest.approx(20e-12, rel=1e-6)
    assert np.mean(times[3:5]) == pytest.approx(2 * UI, abs=1e-15)


def test_clock_first_edge_is_centred_at_the_delay_modulo_the_period():
    text = stimulus.clock("ck0", "ck0", 200e-12)
    words = text.split("pulse(")[1].split(")")[0].split()
    start, rise = float(words[2][:-1]) * 1e-12, float(words[3][:-1]) * 1e-12
    assert start + rise / 2 == pytest.approx(200e-12 - 2 * UI, abs=1e-15)
    assert rise * 0.6 == pytest.approx(15e-12, rel=1e-6)


# Codes

def test_code_pins_are_msb_first_and_trims_are_twos_complement():
    pins = dict(lane.code_pins(lane.Codes(vga=0b10011, ctle=0b0110, tap=0b100001, tap_sign=0,
                                          trim_d0=-1, trim_d1=1, trim_e0=-64, trim_e1=63)))
    assert [pins[f"vga_code{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    assert [pins[f"ctle_code{bit}"] for bit in range(3, -1, -1)] == [0, 1, 1, 0]
    assert [pins[f"tap{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 1]
    assert pins["tap_sign"] == 0
    assert [pins[f"trim_d0_{bit}"] for bit in range(6, -1, -1)] == [1] * 7
    assert [pins[f"trim_d1_{bit}"] for bit in range(6, -1, -1)] == [0, 0, 0, 0, 0, 0, 1]
    assert [pins[f"trim_e0_{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 0, 0, 0, 0]
    assert [pins[f"trim_e1_{bit}"] for bit in range(6, -1, -1)] == [0, 1, 1, 1, 1, 1, 1]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        lane.code_pins(lane.Codes(vga=32))
    with pytest.raises(ValueError):
        lane.code_pins(lane.Codes(tap=-1))
    with pytest.raises(ValueError):
        lane.code_pins(lane.Codes(trim_d0=64))


# Deck

def test_lane_deck_holds_the_slice_channel_pads_and_both_aggressors():
    deck, sent = lane.lane_deck(lane.Codes(), lane.Plan(ui_count=40, clock_delay=30e-12))
    assert sent.size == 40
    assert "xch txp txn rxp rxn agg1p agg1n agg2p agg2n channel" in deck
    assert "cpadp rxp 0 '200f*cscale'" in deck and "cpadn rxn 0 '200f*cscale'" in deck
    assert deck.count("vagg1p ") == 1 and deck.count("vagg2p ") == 1
    assert "rirefsrc iref 0 100k" in deck and "rrst rst_src rst_n 1k" in deck
    assert ".tran 1p" in deck and "write lane.raw" in deck


def test_lane_deck_runs_to_the_plan_stop_with_steps_of_2ps_at_most():
    plan = lane.Plan(ui_count=40)
    deck, _ = lane.lane_deck(lane.Codes(), plan)
    lines = [line.split() for line in deck.split("\n") if line.startswith(".tran")]
    assert len(lines) == 1
    words = lines[0]
    assert len(words) == 5 and words[3] == "0"
    assert float(words[2].rstrip("p")) == pytest.approx(plan.stop * 1e12, abs=0.1)
    assert float(words[4].rstrip("p")) == pytest.approx(2.0, rel=1e-9)


def test_aggressors_start_their_phase_after_the_victim():
    plan = lane.Plan(ui_count=40, aggressor_phases=(0.1, 0.7))
    deck, _ = lane.lane_deck(lane.Codes(), plan)
    assert lane.aggressor_edges(plan) == [pytest.approx(plan.start + 0.1 * UI), pytest.approx(plan.start + 0.7 * UI)]
    for label, phase in (("agg1", 0.1), ("agg2", 0.7)):
        text = deck.split(f"v{label}p ", 1)[1].split(f"v{label}n ", 1)[0]
        times, volts = pwl_points(text)
        assert times.min() >= 0
        moving = times[np.flatnonzero(np.diff(volts))]
        assert moving[0] + stimulus.RAMP / 2 == pytest.approx(plan.start + phase * UI, abs=1e-15)


# Pulse check

def test_pulse_deck_holds_the_clocks_and_quiets_the_aggressors():
    plan = lane.Plan(ui_count=12, settle=0.0)
    bits = np.zeros(12, np.uint8)
    bits[5] = 1
    deck = lane.pulse_deck(lane.Codes(tap=0), plan, bits, name="pulse_single")
    assert "vck0 ck0 0 0" in deck and "vck180 ck180 0 0" in deck
    assert "vagg1p" not in deck and "vagg2n" not in deck
    assert "ragg1p agg1p 0 50" in deck and "ragg2n agg2n 0 50" in deck
    assert "vtap0 tap0 0 0" in deck and "write pulse_single.raw" in deck
    assert f".tran 1p {plan.stop * 1e12:.1f}p" in deck

    # the victim sits at -1 from start but for one +1 UI launched at start + 5 UI
    text = deck.split("vtxp ", 1)[1].split("vtxn ", 1)[0]
    times, volts = pwl_points(text)
    level = lambda t: np.interp(t, times, volts)  # noqa: E731
    assert level(plan.start + 2.5 * UI) == pytest.approx(-0.4)
    assert level(plan.start + 5.5 * UI) == pytest.approx(0.4)
    assert level(plan.start + 7.5 * UI) == pytest.approx(-0.4)


# Eye

def lane_eye(plan, sample, sent, amplitude=0.05, step=0.5e-12):
    """Phase summers whose own UIs carry a half-sine eye of the sent bits and whose other UIs are inverted."""
    time = np.arange(0, plan.stop, step)
    t_first = plan.start + sample - UI / 2
    index = np.floor((time - t_first) / UI).astype(int)
    fraction = (time - t_first) / UI - index
    bit = np.where((index >= 0) & (index < sent.size), sent[np.clip(index, 0, sent.size - 1)], 0)
    truth = amplitude * (2.0 * bit - 1) * np.sin(np.pi * fraction)
    even = index % 2 == 0
    return time, np.where(even, truth, -truth), np.where(even, -truth, truth)


def test_summer_eye_takes_each_ui_from_its_own_phase():
    plan = lane.Plan(ui_count=60, settle=0.2e-9)
    sent = np.array([(k * 7 + k // 3) % 3 == 0 for k in range(60)], np.uint8)
    sample = 2.0e-9 + 0.3 * UI
    time, phase0, phase1 = lane_eye(plan, sample, sent)
    height, centre, width, uis = eye.summer_eye(time, phase0, phase1, sent, plan, sample)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert centre == pytest.approx(0.5, abs=0.01)
    assert width == pytest.approx(1.0, abs=0.02)
    assert uis[0] == 12

    # an odd first bit still reads phase 0 in the even UIs
    height, *_ = eye.summer_eye(time, phase0, phase1, sent, plan, sample, skip_ui=13)
    assert height == pytest.approx(0.1, rel=1e-3)

    # swapped phases close the eye
    height, *_ = eye.summer_eye(time, phase1, phase0, sent, plan, sample)
    assert height < 1e-9


def test_summer_eye_of_bad_input_fails():
    plan = lane.Plan(ui_count=60, settle=0.2e-9)
    sent = np.array([k % 3 == 0 for k in range(60)], np.uint8)
    time, phase0, phase1 = lane_eye(plan, 2.0e-9, sent)
    with pytest.raises(ValueError):
        eye.summer_eye(time, phase0, phase1, np.zeros(60, np.uint8), plan, 2.0e-9)
    with pytest.raises(ValueError, match="no bit"):
        eye.summer_eye(time, phase0, phase1, sent, plan, 2.0e-9, skip_ui=70)
    broken = phase0.copy()
    broken[::1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        eye.summer_eye(time, broken, phase1, sent, plan, 2.0e-9)


# Phase composite

def test_composite_takes_even_uis_from_the_first_phase():
    time = np.arange(0, 8 * UI, UI / 8)
    first, second = np.ones_like(time), -np.ones_like(time)
    merged = eye.composite(time, first, second, UI, UI)
    index = np.floor((time - UI) / UI).astype(int)
    assert np.all(merged[index % 2 == 0] == 1)
    assert np.all(merged[index % 2 == 1] == -1)
    swapped = eye.composite(time, second, first, UI, UI)
    assert np.all(swapped == -merged)


# ------------------------------------------------------------------------------
# Analysis of a lane run
# ------------------------------------------------------------------------------
SAMPLE_TIME = 2.2e-9
MAIN, POST = 0.040, 0.010            # V, summer level of a bit and of the bit before it
AMPS, VDD = 1.5e-3, 0.7


def synthetic_lane(flips=(), slip=0, latency=lane.WORD_LATENCY_UI + 0.1):
    """Raw vectors of a lane run with a known eye, word latency, supply current and wrong bits.

    Both summers hold MAIN d[k] + POST d[k - 1] through the window of bit k and ramp over 10 ps
    between windows. flips are the indices of sent bits that reach the outputs inverted; slip moves
    every word by that many bits.
    """
    plan = lane.Plan(ui_count=220)
    sent = prbs7(plan.ui_count, lane.SENT_STATE)
    step = 0.5e-12
    time = np.arange(0.0, plan.stop, step)
    first = plan.start + SAMPLE_TIME

    # summers: level of bit k from half a UI before its sampling instant
    symbols = 2.0 * sent - 1
    levels = MAIN * symbols + POST * np.concatenate(([-1.0], symbols[:-1]))
    edges = first - UI / 2 + np.arange(sent.size) * UI
    corners_t = np.ravel(np.column_stack((edges - 5e-12, edges + 5e-12)))
    corners_v = np.ravel(np.column_stack((np.concatenate(([0.0], levels[:-1])), levels)))
    summer = np.interp(time, corners_t, corners_v)

    # clk_word rises latency UI after the last bit of each word is sampled
    received = sent.copy()
    received[list(flips)] ^= 1
    rises = first + (np.arange(-3, 30) * 8 + 7 + latency) * UI
    clock = np.where(((time[:, None] - rises[None, :]) % (8 * UI) < 4 * UI).any(axis=1)
                     & (time >= rises[0]), VDD, 0.0)
    raw = {"time": time, "v(clk_word)": clock, "i(vdd)": np.full(time.size, -AMPS),
           "v(rxp)": np.full(time.size, 0.5005), "v(rxn)": np.full(time.size, 0.4995),
           "v(xslice.xph0.sump)": 0.5 + summer / 2, "v(xslice.xph0.sumn)": 0.5 - summer / 2,
           "v(xslice.xph1.sump)": 0.5 + summer / 2, "v(xslice.xph1.sumn)": 0.5 - summer / 2}

    # each output changes 4 UI before the edge that takes it
    for slot, name in enumerate(measure.UI_MAP):
        word_firsts = np.rint((rises - first) / UI - latency - 7).astype(int) + slip
        index = np.clip(word_firsts + slot, 0, sent.size - 1)
        value = np.where((word_firsts + slot >= 0) & (word_firsts + slot < sent.size), received[index], 0)
        held = np.interp(time, rises - 4 * UI, np.arange(rises.size), left=-1)
        level = np.where(held >= 0, value[np.clip(np.floor(held).astype(int), 0, rises.size - 1)], 0)
        raw[f"v({name.replace('[', '_').rstrip(']')})"] = VDD * level.astype(float)
    return raw, sent, plan


def test_analyse_counts_every_word_at_the_expected_latency():
    raw, sent, plan = synthetic_lane(flips=(40, 41, 150))
    figures = lane.analyse(raw, sent, plan, VDD, SAMPLE_TIME)
    assert figures["errors"] == 3
    assert figures["word_slip_ui"] == 0
    assert figures["word_latency_ui"] == pytest.approx(lane.WORD_LATENCY_UI + 0.1, abs=0.01)
    # every whole word whose bits were sent and taken before the run stops
    last_rise = (plan.stop - plan.start - SAMPLE_TIME) / UI - lane.WORD_LATENCY_UI - 0.1 - 7
    assert figures["bits"] == 8 * (int(last_rise // 8) + 1)
    assert figures["bits"] >= 180


def test_analyse_eye_at_the_sampling_instant_energy_and_pad_mean():
    raw, sent, plan = synthetic_lane()
    figures = lane.analyse(raw, sent, plan, VDD, SAMPLE_TIME)
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - POST) * 1e3, abs=0.05)
    assert figures["eye_centre_ui"] == pytest.approx(0.5, abs=0.01)
    assert figures["sample_offset_ui"] == pytest.approx(0.0, abs=0.01)
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * AMPS * UI * 1e12, rel=1e-6)
    assert figures["pad_mean_mv"] == pytest.approx(1.0, abs=1e-6)


def test_analyse_takes_the_height_at_the_sample_not_the_best():
    raw, sent, plan = synthetic_lane()
    # a dip of 10 mV towards zero for 8 ps about every sampling instant
    time = raw["time"]
    since = (time - plan.start - SAMPLE_TIME + 4e-12) % UI
    dip = np.where(since < 8e-12, 0.010, 0.0)
    for phase in "01":
        difference = raw[f"v(xslice.xph{phase}.sump)"] - raw[f"v(xslice.xph{phase}.sumn)"]
        shrunk = difference - np.sign(difference) * dip
        raw[f"v(xslice.xph{phase}.sump)"], raw[f"v(xslice.xph{phase}.sumn)"] = 0.5 + shrunk / 2, 0.5 - shrunk / 2
    figures = lane.analyse(raw, sent, plan, VDD, SAMPLE_TIME)
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - POST - 0.010) * 1e3, abs=0.05)
    assert figures["eye_height_best_mv"] == pytest.approx(2 * (MAIN - POST) * 1e3, abs=0.05)
    # the top's middle, halfway between the humps either side of the dip
    assert figures["eye_peak_phase_ui"] == pytest.approx(0.5, abs=0.02)


def test_analyse_reads_a_slipped_word_as_errors():
    raw, sent, plan = synthetic_lane(slip=1)
    figures = lane.analyse(raw, sent, plan, VDD, SAMPLE_TIME)
    assert figures["word_slip_ui"] == 1
    assert figures["errors"] > figures["bits"] // 4
    raw, sent, plan = synthetic_lane(slip=-2)
    assert lane.analyse(raw, sent, plan, VDD, SAMPLE_TIME)["word_slip_ui"] == -2


def test_analyse_refuses_a_garbled_run():
    raw, sent, plan = synthetic_lane()
    with pytest.raises(KeyError):
        lane.analyse({name: value for name, value in raw.items() if name != "v(clk_word)"}, sent, plan, VDD,
                     SAMPLE_TIME)
    flat = dict(raw, **{"v(clk_word)": np.zeros(raw["time"].size)})
    with pytest.raises(ValueError, match="clk_word"):
        lane.analyse(flat, sent, plan, VDD, SAMPLE_TIME)
    with pytest.raises(ValueError, match="supply"):
        lane.analyse(dict(raw, **{"i(vdd)": -raw["i(vdd)"]}), sent, plan, VDD, SAMPLE_TIME)
