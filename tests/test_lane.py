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


def test_ac_deck_alters_only_the_pins_that_change():
    base = lane.Codes(vga=31, ctle=15, tap=0)
    sweep = [("a", base), ("b", lane.Codes(vga=31, ctle=14, tap=0))]
    deck = lane.ac_deck(base, 0.7, sweep)
    assert deck.count("alter ") == 1
    assert "alter vctle_code0 dc = 0" in deck
    assert deck.count("wrdata transfer_") == 2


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
