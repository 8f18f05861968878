# ------------------------------------------------------------------------------
# test_pi_bench.py         interpolator bench decks, sources and checks
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]
import pi  # noqa: E402
from wickfin import spice  # noqa: E402

VDD = 0.7
RISE = 2.1e-9


def pwl_points(text, name):
    """(times, levels in vdd) of one PWL source line of codes.spice."""
    line = re.search(rf"(?m)^v{name} {name} 0 pwl\((.*)\)$", text)
    assert line, f"no source for {name}"
    words = line[1].split()
    times = np.array([float(word[:-1]) * 1e-12 for word in words[0::2]])
    levels = np.array([float(re.match(r"\{(\d)\*vdd\}", word)[1]) for word in words[1::2]])
    return times, levels


def code_at(text, when):
    code = 0
    for index in range(7):
        times, levels = pwl_points(text, f"d{index}")
        code |= int(np.interp(when, times, levels) > 0.5) << index
    return code


def crossing(text, name, after):
    times, levels = pwl_points(text, name)
    for start in range(len(times) - 1):
        if times[start] >= after and levels[start] != levels[start + 1]:
            return (times[start] + times[start + 1]) / 2
    raise AssertionError(f"{name} does not change after {after}")


# ------------------------------------------------------------------------------
# Code sources
# ------------------------------------------------------------------------------

def test_sources_hold_each_code():
    changes = [(0.0, 5), (1e-9, 96), (2e-9, 31), (3e-9, 127)]
    text = pi.code_sources(changes, VDD)
    assert [code_at(text, when) for when in (0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9)] == [5, 96, 31, 127]


def test_skew_moves_even_and_odd_bits_apart_both_ways():
    plan = pi.pulse_plan(64, RISE)
    assert plan["sequence"] == [63, 64, 63, 65, 63]
    text = pi.code_sources(plan["changes"], VDD, plan["skews"])
    first, second = plan["changes"][1][0], plan["changes"][2][0]

    # 63 to 64 moves every bit: even ones 30 ps early, odd ones 30 ps late
    assert crossing(text, "d0", first - 1e-10) == pytest.approx(first - 30e-12)
    assert crossing(text, "d1", first - 1e-10) == pytest.approx(first + 30e-12)
    assert crossing(text, "d6", first - 1e-10) == pytest.approx(first - 30e-12)

    # and back, reversed
    assert crossing(text, "d0", second - 1e-10) == pytest.approx(second + 30e-12)
    assert crossing(text, "d1", second - 1e-10) == pytest.approx(second - 30e-12)


def test_sources_must_start_at_zero():
    with pytest.raises(pi.BenchError):
        pi.code_sources([(1e-9, 3)], VDD)
    with pytest.raises(pi.BenchError):
        pi.code_sources([], VDD)


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def test_split_covers_every_code_once():
    for parts in (1, 3, 4):
        chunks = pi.split(list(range(128)), parts)
        assert len(chunks) == parts
        assert sorted(code for chunk in chunks for code in chunk) == list(range(128))


def test_sweep_windows_follow_the_samples():
    codes = [10, 11, 12, 13]
    plan = pi.sweep_plan(codes)
    text = pi.code_sources(plan["changes"], VDD)
    assert [code for code, _, _ in plan["windows"]] == codes
    for (code, start, end), (when, checked) in zip(plan["windows"], plan["checks"]):
        assert end - start == pytest.approx(pi.PERIOD)
        assert checked == code
        assert when == pytest.approx(start - pi.WINDOW + pi.CHECK)
        assert code_at(text, start - pi.WINDOW) == code
    widths = np.diff([start for _, start, _ in plan["windows"]])
    assert widths == pytest.approx(np.full(3, pi.HOLD + pi.PERIOD / 128))
    whole = (plan["tstop"] - plan["tfrom"]) / pi.PERIOD
    assert whole == pytest.approx(round(whole)) and plan["tstop"] == plan["stop"] == plan["windows"][-1][2] + 20e-12
    assert plan["tfrom"] >= plan["falls"][1] - pi.HOLD


# ------------------------------------------------------------------------------
# Code range
# ------------------------------------------------------------------------------

def test_code_range_reads_first_and_last():
    assert pi.code_range("0:15") == (0, 15)
    assert pi.code_range("12:13") == (12, 13)
    assert pi.code_range("100:127") == (100, 127)


@pytest.mark.parametrize("text", ["", None, "15", "0-15", "0:", ":15", "a:b", "0:15:2", " 0:15", "0.5:15",
                                  "-1:15", "15:0", "7:7", "0:128", "\u00b2:15"])
def test_code_range_refuses_garbled_or_outside(text):
    with pytest.raises(pi.BenchError):
        pi.code_range(text)


def test_sweep_decks_cover_the_range_alone():
    assert pi.sweep_decks((0, 15)) == [(0, list(range(16)))]
    assert [number for number, _ in pi.sweep_decks((12, 20))] == [0, 1]
    assert [number for number, _ in pi.sweep_decks((16, 31))] == [1]
    assert [number for number, _ in pi.sweep_decks((112, 127))] == [7]
    assert [number for number, _ in pi.sweep_decks()] == list(range(pi.SWEEP_DECKS))


def ramp(first, last, step=1.25, start=10.0):
    return {code: (start + (code - first) * step) % 160 for code in range(first, last + 1)}


def test_range_steps_of_a_ramp_and_its_double():
    found = pi.range_figures(ramp(0, 15), 0, 15)
    assert found["step_min_ps"] == pytest.approx(1.25) and found["step_max_ps"] == pytest.approx(1.25)
    assert found["step_mean_ps"] == pytest.approx(1.25)
    assert pi.range_figures(ramp(0, 15, 2.5), 0, 15)["step_mean_ps"] == pytest.approx(2.5)


def test_range_steps_find_a_missing_step_in_either_order():
    # step k runs from code k to code k + 1
    for short, long in ((13, 12), (5, 9)):
        phases = ramp(0, 15)
        for code in range(short + 1, 16):
            phases[code] -= 1.249
        for code in range(long + 1, 16):
            phases[code] += 1.18
        found = pi.range_figures(phases, 0, 15)
        assert (found["step_min_code"], round(found["step_min_ps"], 3)) == (short, 0.001)
        assert (found["step_max_code"], round(found["step_max_ps"], 2)) == (long, 2.43)


def test_range_steps_across_the_period_and_reversed():
    found = pi.range_figures(ramp(120, 127, start=155.0), 120, 127)
    assert found["step_min_ps"] == pytest.approx(1.25) and found["step_max_ps"] == pytest.approx(1.25)
    reversed_ = pi.range_figures(ramp(0, 15, -1.25), 0, 15)
    assert reversed_["step_min_ps"] == pytest.approx(-1.25) and reversed_["step_mean_ps"] == pytest.approx(-1.25)


def test_range_steps_over_part_of_the_measured_codes():
    phases = ramp(0, 15)
    phases[3] += 2.0
    found = pi.range_figures(phases, 5, 15)
    assert found["step_min_ps"] == pytest.approx(1.25) and found["step_max_ps"] == pytest.approx(1.25)
    assert pi.range_figures(phases, 0, 5)["step_max_code"] == 2


def test_range_steps_need_every_code():
    phases = ramp(0, 15)
    del phases[7]
    with pytest.raises(pi.BenchError):
        pi.range_figures(phases, 0, 15)
    with pytest.raises(pi.BenchError):
        pi.range_figures(ramp(0, 15), 0, 16)


@pytest.mark.parametrize("words", [["--codes", "0-15"], ["--codes", "0:200"], ["--codes", "9:3"],
                                   ["--codes", "0:15", "--only", "pulse"],
                                   ["--codes", "0:15", "--only", "sweep,pulse"]])
def test_bench_fails_on_a_bad_range_before_any_deck(words, monkeypatch, tmp_path):
    def refuse(*_, **__):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(sys, "argv", ["pi.py", "--dir", str(tmp_path)] + words)
    assert pi.main() == 1
    assert not any(tmp_path.iterdir())


def test_pulse_window_ends_inside_the_deck():
    plan = pi.pulse_plan(96, RISE)
    assert plan["start"] < plan["stop"] < plan["tstop"]
    whole = (plan["tstop"] - plan["tfrom"]) / pi.PERIOD
    assert whole == pytest.approx(round(whole))


def test_pulse_steps_cross_the_boundary():
    for boundary in pi.BOUNDARIES:
        sequence = pi.pulse_plan(boundary, RISE)["sequence"]
        steps = [(after - before + 64) % 128 - 64 for before, after in zip(sequence, sequence[1:])]
        assert sorted(steps) == [-2, -1, 1, 2]
        assert (boundary - 1) % 128 in sequence and boundary in sequence


def word_clock_wave(grid, rises):
    """A word clock high for half a word from each rise."""
    clock = np.zeros_like(grid)
    for rise in rises:
        clock[(grid >= rise) & (grid < rise + pi.WORD / 2)] = VDD
    return {"time": grid, "v(bank_clock)": clock}


def test_word_rise_is_the_last_settled_one():
    grid = np.linspace(0, pi.PROBE_STOP, 40001)
    for last in (2.35e-9, 2.62e-9):
        rises = [0.46e-9] + [last - number * pi.WORD for number in (2, 1, 0)]
        assert pi.word_rise(word_clock_wave(grid, rises), VDD) == pytest.approx(last, abs=0.2e-12)


def test_word_rise_fails_on_an_unsettled_or_missing_clock():
    grid = np.linspace(0, pi.PROBE_STOP, 40001)
    for rises in ([0.46e-9, 1.32e-9, 1.81e-9, 2.30e-9], [0.46e-9, 2.5e-9], [0.46e-9]):
        with pytest.raises(pi.BenchError):
            pi.word_rise(word_clock_wave(grid, rises), VDD)


def test_pulse_plan_follows_the_rise_and_refuses_one_outside_the_probe():
    early, late = pi.pulse_plan(32, 2.05e-9), pi.pulse_plan(32, 2.25e-9)
    assert late["changes"][1][0] - early["changes"][1][0] == pytest.approx(0.2e-9)
    assert early["changes"][1][0] == pytest.approx(2.05e-9 + pi.WORD + pi.LAUNCH)
    for rise in (1.0e-9, pi.PROBE_STOP + 1e-12):
        with pytest.raises(pi.BenchError):
            pi.pulse_plan(32, rise)


def clocks(grid, ck0_first, ck180_shift):
    ck0 = np.where(((grid - ck0_first) % pi.PERIOD) < pi.PERIOD / 2, VDD, 0.0)
    ck180 = np.where(((grid - ck0_first - pi.PERIOD / 2 - ck180_shift) % pi.PERIOD) < pi.PERIOD / 2, VDD, 0.0)
    return {"time": grid, "v(cks0)": ck0, "v(cks1)": ck180}


@pytest.mark.parametrize("shift", [2e-12, -3e-12])
def test_half_period_is_signed_late_positive(shift):
    grid = np.linspace(0, 2e-9, 400001)
    waves = clocks(grid, 0.1e-9, shift)
    plan = pi.sweep_plan([5])
    windows = [(5, 1.0e-9, 1.0e-9 + pi.PERIOD)]
    error, code = pi.half_period(waves, windows, VDD)
    assert code == 5 and error == pytest.approx(shift * 1e12, abs=0.05)
    assert plan["windows"][0][2] - plan["windows"][0][1] == pytest.approx(pi.PERIOD)


def test_half_period_picks_the_worst_window_in_either_order():
    grid = np.linspace(0, 2e-9, 400001)
    early, late = clocks(grid, 0.1e-9, -1e-12), clocks(grid, 0.1e-9, 4e-12)
    waves = {key: np.where(grid < 1.0e-9, early[key], late[key]) for key in early}
    for windows in ([(1, 0.5e-9, 0.66e-9), (2, 1.3e-9, 1.46e-9)], [(2, 1.3e-9, 1.46e-9), (1, 0.5e-9, 0.66e-9)]):
        error, code = pi.half_period(waves, windows, VDD)
        assert (code, round(error, 1)) == (2, 4.0)


def test_bench_clock_falls_at_each_sample():
    text = pi.bench_clock([1e-10, 1e-9], 2e-9)
    times, levels = pwl_points(text.replace("vclock bank_clock", "vbank_clock bank_clock"), "bank_clock")
    assert np.interp(0.5e-10, times, levels) == 1
    assert np.interp(1.2e-10, times, levels) == 0
    assert np.interp(1.1e-9, times, levels) == 0
    assert np.interp(1.2e-9, times, levels) == 1
    with pytest.raises(pi.BenchError):
        pi.bench_clock([1e-10, 1e-9], 1.1e-9)


# ------------------------------------------------------------------------------
# Log and wave checks
# ------------------------------------------------------------------------------

LOG = "interp_power_uw = 412.5\nbank_power_uw = 21.25\nend_s = 2.000000e-09\n"


def test_log_figures():
    found = pi.log_figures(LOG, 2e-9)
    assert found["interp_power_uw"] == 412.5 and found["bank_power_uw"] == 21.25


@pytest.mark.parametrize("log", [LOG.replace("bank_power_uw = 21.25\n", ""),
                                 LOG.replace("412.5", "nan"),
                                 LOG.replace("end_s = 2.000000e-09", "end_s = 1.5e-09"),
                                 ""])
def test_log_figures_missing_or_short(log):
    with pytest.raises((pi.BenchError, spice.SimulationError)):
        pi.log_figures(log, 2e-9)


def code_waves(times, codes, vdd=VDD):
    """Retimed code bits holding codes[k] from times[k]."""
    grid = np.linspace(0, times[-1] + 1e-9, 4001)
    waves = {"time": grid}
    for index in range(7):
        levels = np.zeros_like(grid)
        for start, code in zip(times, codes):
            levels[grid >= start] = vdd * ((code >> index) & 1)
        waves[f"v(code{index})"] = levels
    return waves


def test_check_codes():
    waves = code_waves([0, 1e-9], [63, 64])
    pi.check_codes(waves, [(0.5e-9, 63), (1.5e-9, 64)], VDD)
    with pytest.raises(pi.BenchError):
        pi.check_codes(waves, [(0.5e-9, 64)], VDD)
    waves["v(code3)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(pi.BenchError):
        pi.check_codes(waves, [(0.5e-9, 63)], VDD)


def word_clock(grid, falls):
    clock = np.full_like(grid, VDD)
    for when in falls:
        clock[(grid >= when) & (grid < when + pi.WORD / 2)] = 0
    return clock


def pulse_waves(plan, falls):
    launched = [code for _, code in plan["changes"]]
    starts = [0.0] + [when for when in falls[1:len(launched)]]
    waves = code_waves([when + 50e-12 for when in falls[:len(launched)]], launched)
    waves["v(bank_clock)"] = word_clock(waves["time"], falls)
    return waves


def test_pulse_checks_pass_and_catch_a_close_sample():
    plan = pi.pulse_plan(32, RISE)
    falls = [when - pi.LAUNCH + pi.WORD / 2 for when, _ in plan["changes"][1:]]
    falls = [falls[0] - pi.WORD] + falls + [falls[-1] + pi.WORD]
    waves = pulse_waves(plan, falls)
    pi.pulse_checks(waves, plan, VDD)

    # a sample 100 ps after a launch is inside the guard
    moved = [when - pi.WORD / 2 + pi.LAUNCH for when in falls]
    with pytest.raises(pi.BenchError):
        pi.pulse_checks(pulse_waves(plan, moved), plan, VDD)


def test_deck_times_are_set_once():
    plan = pi.sweep_plan([0, 1])
    text = pi.deck_text(plan)
    assert f"set tfrom = {plan['tfrom']:.6e}" in text
    assert f"set tstop = {plan['tstop']:.6e}" in text


def test_longest_pulse_finds_a_lost_edge():
    grid = np.linspace(0, 1.6e-9, 16001)
    clock = np.where((grid % pi.PERIOD) < pi.PERIOD / 2, VDD, 0.0)
    assert pi.longest_pulse(grid, clock, VDD / 2, 0.1e-9, 1.5e-9) == pytest.approx(pi.PERIOD / 2, abs=0.5e-12)
    clock[(grid > 0.71e-9) & (grid < 0.81e-9)] = VDD
    assert pi.longest_pulse(grid, clock, VDD / 2, 0.1e-9, 1.5e-9) == pytest.approx(1.5 * pi.PERIOD, abs=0.5e-12)
    with pytest.raises(pi.BenchError):
        pi.longest_pulse(grid, clock, VDD / 2, 0.66e-9, 0.86e-9)


# ------------------------------------------------------------------------------
# Deck wiring against the generated symbols
# ------------------------------------------------------------------------------

def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+\}$", text)


def instance_nets(deck, name):
    """{pin: net} of one subcircuit instance of the deck, checked against its symbol's pin count."""
    line = re.search(rf"(?m)^{name}\s+(.*)$", deck)
    assert line, f"no instance {name}"
    words = line[1].split()
    pins = symbol_pins(words[-1])
    assert len(words) - 1 == len(pins), f"{name} wires {len(words) - 1} nets to {len(pins)} pins"
    return dict(zip(pins, words[:-1]))


def test_deck_wires_the_retimed_code_and_select_into_the_interpolator():
    deck = pi.DECK.read_text()
    bank = instance_nets(deck, "xbank")
    interp = instance_nets(deck, "xinterp")
    for bit in range(7):
        assert bank[f"d{bit}"] == f"d{bit}"
        assert interp[f"code{bit}"] == bank[f"q{bit}"]
    assert interp["select_i"] == bank["select_i"]
    assert (bank["ck"], bank["vdd"], interp["vdd"]) == ("bank_clock", "vdd_bank", "vdd_interp")


def test_instance_nets_refuse_a_short_line():
    deck = "xbank  d6 d5 d4 bank_clock  pi_retime\n"
    with pytest.raises(AssertionError):
        instance_nets(deck, "xbank")
