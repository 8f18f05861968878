# ------------------------------------------------------------------------------
# test_lane.py             lane deck, stimulus and phase composite
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import lane, stimulus  # noqa: E402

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
    height, centre, width, uis = lane.summer_eye(time, phase0, phase1, sent, plan, sample)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert centre == pytest.approx(0.5, abs=0.01)
    assert width == pytest.approx(1.0, abs=0.02)
    assert uis[0] == 12

    # an odd first bit still reads phase 0 in the even UIs
    height, *_ = lane.summer_eye(time, phase0, phase1, sent, plan, sample, skip_ui=13)
    assert height == pytest.approx(0.1, rel=1e-3)

    # swapped phases close the eye
    height, *_ = lane.summer_eye(time, phase1, phase0, sent, plan, sample)
    assert height < 1e-9


def test_summer_eye_of_bad_input_fails():
    plan = lane.Plan(ui_count=60, settle=0.2e-9)
    sent = np.array([k % 3 == 0 for k in range(60)], np.uint8)
    time, phase0, phase1 = lane_eye(plan, 2.0e-9, sent)
    with pytest.raises(ValueError):
        lane.summer_eye(time, phase0, phase1, np.zeros(60, np.uint8), plan, 2.0e-9)
    with pytest.raises(ValueError, match="no bit"):
        lane.summer_eye(time, phase0, phase1, sent, plan, 2.0e-9, skip_ui=70)
    broken = phase0.copy()
    broken[::1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        lane.summer_eye(time, broken, phase1, sent, plan, 2.0e-9)


# Phase composite

def test_composite_takes_even_uis_from_the_first_phase():
    time = np.arange(0, 8 * UI, UI / 8)
    first, second = np.ones_like(time), -np.ones_like(time)
    merged = lane.composite(time, first, second, UI, UI)
    index = np.floor((time - UI) / UI).astype(int)
    assert np.all(merged[index % 2 == 0] == 1)
    assert np.all(merged[index % 2 == 1] == -1)
    swapped = lane.composite(time, second, first, UI, UI)
    assert np.all(swapped == -merged)
