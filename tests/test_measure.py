# ------------------------------------------------------------------------------
# test_measure.py          lane measurements on signals of known answer
# ------------------------------------------------------------------------------
import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from model import eye, stimulus  # noqa: E402
from wickfin import measure  # noqa: E402

VDD  = 0.7
UI   = 80e-12
BEAT = 8 * UI

# The beat map written out again, so that a change to UI_MAP is caught
MAP = ["data0[0]", "data1[0]", "data0[1]", "data1[1]",
       "data0[2]", "data1[2]", "data0[3]", "data1[3]"]


def by_recurrence(count, state):
    history = [(state >> shift) & 1 for shift in range(6, -1, -1)]
    for _ in range(count):
        history.append(history[-7] ^ history[-6])
    return history[7:]


# ------------------------------------------------------------------------------
# prbs7
# ------------------------------------------------------------------------------

def test_prbs7_first_bits_worked_by_hand():
    # Seed 0x7F holds seven ones, so x[0..5] = 1 xor 1 = 0, x[6] = x[-1] xor x[0] = 1,
    # x[7..11] = 0 and x[12] = x[5] xor x[6] = 1, x[13] = x[6] xor x[7] = 1.
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert list(stimulus.prbs7(16)) == expected
    assert by_recurrence(16, 0x7F) == expected


@pytest.mark.parametrize("state", [0x01, 0x40, 0x5A, 0x7E])
def test_prbs7_other_seeds_follow_the_recurrence(state):
    assert list(stimulus.prbs7(300, state)) == by_recurrence(300, state)


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits.min() == 0 and bits.max() == 1
    for start in (0, 5, 77):
        assert int(bits[start:start + 127].sum()) == 64

    # Longest runs of a maximal-length PRBS7: seven ones, six zeros
    text = "".join(map(str, bits))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_every_seed_is_a_shift_of_one_sequence():
    base = "".join(map(str, stimulus.prbs7(127))) * 2
    shifts = {base.index("".join(map(str, stimulus.prbs7(127, state)))) for state in range(1, 128)}
    assert shifts == set(range(127))


@pytest.mark.parametrize("count, state", [(0, 0x7F), (-1, 0x7F), (2.5, 0x7F), (None, 0x7F), (True, 0x7F),
                                          (10, 0), (10, 0x80), (10, -3), (10, None), (10, 1.0)])
def test_prbs7_refuses(count, state):
    with pytest.raises(ValueError):
        stimulus.prbs7(count, state)


# ------------------------------------------------------------------------------
# sample_words
# ------------------------------------------------------------------------------

def lane_outputs(beats, low=0.0, high=VDD, delay=150e-12, clock_ramp=15e-12):
    """Demux outputs that change delay after each clk_word edge, and the stream they carry."""
    stream = stimulus.prbs7(8 * beats, 0x35)
    step = 1e-12
    time = np.arange(0, (beats + 1) * BEAT, step)
    edges = (np.arange(beats) + 0.5) * BEAT

    # clk_word: crossings of vdd/2 at the edges
    half = clock_ramp / 2
    points, levels = [0.0], [0.0]
    for edge in edges:
        points += [edge - half, edge + half, edge + BEAT / 2 - half, edge + BEAT / 2 + half]
        levels += [0.0, VDD, VDD, 0.0]
    clock = np.interp(time, points, levels)

    # Outputs: word m is held from delay after edge m-1 to delay after edge m
    waveforms = {}
    for j, name in enumerate(MAP):
        word = stream[j::8]
        points, levels = [0.0], [word[0]]
        for m in range(1, beats):
            change = edges[m - 1] + delay
            points += [change, change + 20e-12]
            levels += [word[m - 1], word[m]]
        waveforms[name] = low + (high - low) * np.interp(time, points, levels)
    return time, waveforms, clock, stream


def test_sample_words_reads_the_map():
    time, waveforms, clock, stream = lane_outputs(30)
    assert np.array_equal(measure.sample_words(time, waveforms, clock, VDD), stream)


def test_sample_words_outputs_carry_distinct_patterns():
    time, waveforms, clock, stream = lane_outputs(30)
    patterns = {tuple(stream[j::8]) for j in range(8)}
    assert len(patterns) == 8


@pytest.mark.parametrize("first, second", list(itertools.combinations(range(8), 2)))
def test_sample_words_swapped_outputs_fail(first, second):
    time, waveforms, clock, stream = lane_outputs(30)
    swapped = dict(waveforms)
    swapped[MAP[first]], swapped[MAP[second]] = waveforms[MAP[second]], waveforms[MAP[first]]
    assert not np.array_equal(measure.sample_words(time, swapped, clock, VDD), stream)


def test_sample_words_phase_major_map_fails():
    time, waveforms, clock, stream = lane_outputs(30)
    wrong = [f"data{phase}[{bit}]" for phase in (0, 1) for bit in range(4)]
    received = measure.sample_words(time, waveforms, clock, VDD, names=wrong)
    assert not np.array_equal(received, stream)


def test_sample_words_on_falling_edges_fails():
    time, waveforms, clock, stream = lane_outputs(30)
    received = measure.sample_words(time, waveforms, VDD - clock, VDD)
    assert not np.array_equal(received[:len(stream)], stream)

    # Falling edges come after the outputs change, so every beat reads the next word
    assert np.array_equal(received[:-8], stream[8:])


def test_sample_words_skips_beats():
    time, waveforms, clock, stream = lane_outputs(30)
    assert np.array_equal(measure.sample_words(time, waveforms, clock, VDD, skip=3), stream[24:])


def test_sample_words_digitises_at_half_vdd():
    time, waveforms, clock, stream = lane_outputs(30, low=0.30, high=0.40)
    assert np.array_equal(measure.sample_words(time, waveforms, clock, VDD), stream)

    time, waveforms, clock, stream = lane_outputs(30, low=0.36, high=0.60)
    assert measure.sample_words(time, waveforms, clock, VDD).all()


@pytest.mark.parametrize("delay, wrong", [(30e-12, 1.5 * VDD), (BEAT - 40e-12, 0.5 * VDD)])
def test_sample_words_clock_threshold_is_half_vdd(delay, wrong):
    # A 200 ps clock edge, which passes vdd/4 50 ps before its middle and
    # 3 vdd/4 50 ps after. The outputs change 30 ps after it or end their
    # change 20 ps before it, so the other threshold reads the wrong word.
    time, waveforms, clock, stream = lane_outputs(30, delay=delay, clock_ramp=200e-12)
    assert np.array_equal(measure.sample_words(time, waveforms, clock, VDD), stream)
    assert not np.array_equal(measure.sample_words(time, waveforms, clock, wrong), stream)


def test_rising_edges_interpolated():
    time = np.arange(0, 60e-12, 1e-12)
    clock = np.interp(time, [0, 10e-12, 25e-12, 40e-12, 41e-12], [0, 0, VDD, VDD, 0])
    assert measure.rising_edges(time, clock, VDD / 2) == pytest.approx([17.5e-12], abs=1e-18)


def test_sample_words_refuses_garbled_input():
    time, waveforms, clock, stream = lane_outputs(4)
    missing = dict(waveforms)
    del missing["data1[2]"]
    short = dict(waveforms, **{"data0[3]": waveforms["data0[3]"][:-1]})
    broken = dict(waveforms, **{"data1[1]": np.where(time > 1e-9, np.nan, waveforms["data1[1]"])})
    for arguments in [(time, missing, clock, VDD), (time, short, clock, VDD), (time, broken, clock, VDD),
                      (time, waveforms, clock[:-1], VDD), (time, waveforms, clock, 0.0),
                      (time, waveforms, clock, math.nan), (time[::-1], waveforms, clock, VDD),
                      (time, waveforms, np.zeros_like(clock), VDD), (time, None, clock, VDD),
                      (time, MAP, clock, VDD), ([], waveforms, clock, VDD)]:
        with pytest.raises(ValueError):
            measure.sample_words(*arguments)
    with pytest.raises(ValueError):
        measure.sample_words(time, waveforms, clock, VDD, skip=4)
    with pytest.raises(ValueError):
        measure.sample_words(time, waveforms, clock, VDD, skip=-1)
    with pytest.raises(ValueError):
        measure.sample_words(time, waveforms, clock, VDD, names=MAP[:7])


# ------------------------------------------------------------------------------
# align_errors
# ------------------------------------------------------------------------------

def test_align_errors_known_latency_and_two_flips():
    sent = stimulus.prbs7(400)
    received = sent[37:37 + 200].copy()
    received[[10, 150]] ^= 1
    assert measure.align_errors(received, sent) == (2, 200, 37)


def test_align_errors_clean_stream_takes_the_earliest_period():
    sent = stimulus.prbs7(400)
    assert measure.align_errors(sent[140:300], sent) == (0, 160, 13)


def test_align_errors_inverted_stream_is_all_errors():
    sent = stimulus.prbs7(400)
    errors, compared, _ = measure.align_errors(1 - sent[37:37 + 200], sent)
    assert compared == 200
    assert errors > 80


@pytest.mark.parametrize("order", ["better first", "better last"])
def test_align_errors_picks_the_better_of_two_matches(order):
    pattern = np.random.default_rng(7).integers(0, 2, 64)
    sent = np.random.default_rng(11).integers(0, 2, 400)
    worse, better = pattern.copy(), pattern.copy()
    worse[[3, 30, 60]] ^= 1
    better[20] ^= 1
    places = (40, 250) if order == "better first" else (250, 40)
    sent[places[0]:places[0] + 64] = better
    sent[places[1]:places[1] + 64] = worse
    assert measure.align_errors(pattern, sent, min_bits=64) == (1, 64, places[0])


def test_align_errors_refuses():
    sent = stimulus.prbs7(400)
    with pytest.raises(ValueError):
        measure.align_errors(sent[:100], sent)
    with pytest.raises(ValueError):
        measure.align_errors(sent[:100], sent[:99], min_bits=10)
    for received in ([], None, [0, 1, 2] * 50, [0.5] * 150, [0, 1, math.nan] * 50):
        with pytest.raises(ValueError):
            measure.align_errors(received, sent)
    with pytest.raises(ValueError):
        measure.align_errors(sent[:150], [])


# ------------------------------------------------------------------------------
# eye
# ------------------------------------------------------------------------------

def nrz(bits, shifts=(0.0,), ramp=0.2, level=0.05, isi=0.0, weak=None):
    """NRZ with linear edges of ramp UI, edge k moved by shifts[k % len(shifts)] UI."""
    symbols = 2.0 * np.asarray(bits) - 1
    values = level * symbols
    values[1:] += isi * symbols[:-1]
    for index, value in (weak or {}).items():
        values[index] = value
    points, levels = [0.0], [values[0]]
    for k in range(1, len(bits)):
        if values[k] != values[k - 1]:
            centre = k + shifts[k % len(shifts)]
            points += [centre - ramp / 2, centre + ramp / 2]
            levels += [values[k - 1], values[k]]
    points.append(len(bits))
    levels.append(values[-1])
    time = np.arange(200 * len(bits) + 1) * UI / 200
    return time, np.interp(time / UI, points, levels)


def test_eye_trapezoid():
    # Edges alternately 0.2 UI late and early, so the eye opens from 0.2 to 0.8 UI
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, shifts=(0.2, -0.2))
    height, centre, width = eye.eye(time, vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(0.100, abs=1e-9)
    assert centre == pytest.approx(0.5, abs=1e-9)
    assert width == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("late, early, centre", [(0.2, -0.1, 0.55), (0.1, -0.2, 0.45)])
def test_eye_lopsided(late, early, centre):
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, shifts=(late, early))
    height, found, width = eye.eye(time, vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(0.100, abs=1e-9)
    assert found == pytest.approx(centre, abs=1e-9)
    assert width == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("first, last, centre", [(60, 68, 0.5702), (132, 140, 0.4298)])
def test_eye_notch_splits_the_opening(first, last, centre):
    # A lone one dips to -60 mV (10 mV below the zeros) over points first to
    # last of its 200 per UI, so the eye closes there. The opening is the part
    # of 0.2 to 0.8 UI on the far side of the notch, about 0.46 UI wide.
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, shifts=(0.2, -0.2))
    lone = [k for k in range(40, 160) if bits[k - 1] == 0 and bits[k] == 1 and bits[k + 1] == 0][0]
    vdiff[200 * lone + first:200 * lone + last + 1] = -0.06
    height, found, width = eye.eye(time, vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(0.100, abs=1e-9)
    assert found == pytest.approx(centre, abs=2e-3)
    assert width == pytest.approx(0.46, abs=3e-3)


@pytest.mark.parametrize("shift, centre, width", [(0.1, 0.4, 0.6), (-0.1, 0.6, 0.6), (0.35, 0.225, 0.45)])
def test_eye_phase_counts_from_t_first(shift, centre, width):
    # Phases past the end of a UI belong to the next bit, so a shift of 0.35 UI
    # leaves the opening from 0 to 0.45 UI.
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, shifts=(0.2, -0.2))
    found = eye.eye(time, vdiff, UI, (1 + shift) * UI, bits[1:-2])
    assert found == pytest.approx((0.100, centre, width), abs=1e-9)


@pytest.mark.parametrize("isi", [0.01, -0.01])
def test_eye_isi(isi):
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, level=0.06, isi=isi)
    height, centre, width = eye.eye(time, vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(0.100, abs=1e-9)


def test_eye_flipped_sign_is_closed():
    bits = stimulus.prbs7(200)
    time, vdiff = nrz(bits, shifts=(0.2, -0.2))
    height, centre, width = eye.eye(time, -vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(-0.100, abs=1e-9)
    assert width == 0.0
    assert 0.0 <= centre < 1.0


@pytest.mark.parametrize("ones, zeros", [((0.020, 0.035), (-0.030, -0.040)), ((0.035, 0.020), (-0.030, -0.040)),
                                         ((0.020, 0.035), (-0.040, -0.030)), ((0.035, 0.020), (-0.040, -0.030))])
def test_eye_worst_bits_in_either_order(ones, zeros):
    # Two weak ones and two weak zeros, each pair in both orders. The worst of
    # each sets the height (20 mV less -30 mV). Every weak bit sits between two
    # bits of the other value, so that its edges are also the worst ones.
    bits = stimulus.prbs7(200)
    lone = [k for k in range(40, 160) if bits[k - 1] != bits[k] != bits[k + 1]]
    one_places = [k for k in lone if bits[k] == 1][1::3][:2]
    zero_places = [k for k in lone if bits[k] == 0][1::3][:2]
    weak = dict([*zip(one_places, ones), *zip(zero_places, zeros)])
    time, vdiff = nrz(bits, weak=weak)
    height, centre, width = eye.eye(time, vdiff, UI, UI, bits[1:-1])
    assert height == pytest.approx(0.050, abs=1e-9)


def test_eye_refuses():
    bits = stimulus.prbs7(50)
    time, vdiff = nrz(bits)
    good = (time, vdiff, UI, UI, bits[1:-1])
    bad = [(time, vdiff[:-1], UI, UI, bits[1:-1]), (time, vdiff, 0.0, UI, bits[1:-1]),
           (time, vdiff, UI, UI, bits), (time, vdiff, UI, -UI, bits[1:-1]),
           (time, vdiff, UI, UI, np.ones(20)), (time, vdiff, UI, UI, np.zeros(20)),
           (time, vdiff, UI, UI, [0, 1, 2, 1]), (time, vdiff, UI, UI, []),
           (time, np.where(time > 20 * UI, np.nan, vdiff), UI, UI, bits[1:-1]),
           (time[::-1], vdiff, UI, UI, bits[1:-1]), (time, vdiff, math.inf, UI, bits[1:-1]),
           (time, None, UI, UI, bits[1:-1])]
    eye.eye(*good)
    for arguments in bad:
        with pytest.raises(ValueError):
            eye.eye(*arguments)
    with pytest.raises(ValueError):
        eye.eye(*good, steps=32)


# ------------------------------------------------------------------------------
# energy_per_bit
# ------------------------------------------------------------------------------

def test_energy_constant_current():
    # ngspice sign: a supply delivering 1 mA reads -1 mA
    time = np.linspace(0, 20e-9, 201)
    current = np.where((time > 4e-9) & (time < 16e-9), -1e-3, -3e-3)
    assert measure.energy_per_bit(time, current, 0.7, 5e-9, 15e-9, 100) == pytest.approx(70e-15, rel=1e-12, abs=0)


def test_energy_ramp_with_window_between_points():
    time = np.linspace(0, 20e-9, 201)
    current = -1e-3 * time / 10e-9

    # 0.7 V x 1.005 mA (mean of 0.505 and 1.505 mA) x 10 ns over 50 bits
    found = measure.energy_per_bit(time, current, 0.7, 5.05e-9, 15.05e-9, 50)
    assert found == pytest.approx(0.7 * 1.005e-3 * 10e-9 / 50, rel=1e-12, abs=0)


def test_energy_wrong_sign_raises():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.full(time.size, 1e-3), 0.7, 5e-9, 15e-9, 100)


def test_energy_refuses():
    time = np.linspace(0, 20e-9, 201)
    current = np.full(time.size, -1e-3)
    for arguments in [(time, current, 0.7, 15e-9, 5e-9, 100), (time, current, 0.7, 5e-9, 25e-9, 100),
                      (time, current, 0.7, -1e-9, 5e-9, 100), (time, current, 0.7, 5e-9, 15e-9, 0),
                      (time, current, 0.7, 5e-9, 15e-9, 2.5), (time, current, -0.7, 5e-9, 15e-9, 100),
                      (time, current[:-1], 0.7, 5e-9, 15e-9, 100), (time, current, math.nan, 5e-9, 15e-9, 100),
                      (time, np.where(time > 9e-9, np.inf, current), 0.7, 5e-9, 15e-9, 100),
                      (time, current, 0.7, None, 15e-9, 100), ([], [], 0.7, 5e-9, 15e-9, 100)]:
        with pytest.raises(ValueError):
            measure.energy_per_bit(*arguments)


# ------------------------------------------------------------------------------
# mean_in_window
# ------------------------------------------------------------------------------

def test_mean_of_sine_with_offset():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.1 + 0.05 * np.sin(2 * np.pi * time / 1e-9)
    assert measure.mean_in_window(time, value, 0.5e-9, 3.5e-9) == pytest.approx(0.1, abs=1e-12)


def test_mean_of_ramp_between_points():
    time = np.linspace(0, 10e-9, 11)
    value = time / 1e-9
    assert measure.mean_in_window(time, value, 2.3e-9, 7.9e-9) == pytest.approx(5.1, rel=1e-12)


def test_mean_of_step_uses_the_window_only():
    time = np.array([0, 4e-9, 4.99e-9, 5.01e-9, 8e-9, 12e-9])
    value = np.array([9.0, 1.0, 1.0, 3.0, 3.0, -9.0])
    # 1 V for 0.99 ns, 2 V for 0.02 ns, 3 V for 2.99 ns, over 4 ns
    assert measure.mean_in_window(time, value, 4e-9, 8e-9) == pytest.approx(2.5, rel=1e-12)


def test_mean_refuses():
    time = np.linspace(0, 10e-9, 11)
    value = time / 1e-9
    for arguments in [(time, value, 5e-9, 5e-9), (time, value, 6e-9, 5e-9), (time, value, 5e-9, 11e-9),
                      (time, value[:-1], 1e-9, 5e-9), (time, np.where(time > 3e-9, np.nan, value), 1e-9, 5e-9),
                      (np.zeros(11), value, 1e-9, 5e-9), (time, value, math.nan, 5e-9), ([], [], 0, 1)]:
        with pytest.raises(ValueError):
            measure.mean_in_window(*arguments)


# ------------------------------------------------------------------------------
# sampling_offset_ui
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sample, centre, offset", [(0.6, 0.5, 0.1), (0.4, 0.5, -0.1), (0.05, 0.95, 0.1),
                                                    (0.95, 0.05, -0.1), (0.0, 0.5, -0.5), (1.0, 0.5, -0.5),
                                                    (0.5, 0.5, 0.0), (2.3, 0.2, 0.1), (-0.7, 0.2, 0.1)])
def test_sampling_offset(sample, centre, offset):
    assert measure.sampling_offset_ui(sample, centre) == pytest.approx(offset, abs=1e-12)


def test_sampling_offset_stays_below_half():
    # A difference one step below -0.5 UI
    found = measure.sampling_offset_ui(0.0, np.nextafter(0.5, 1.0))
    assert -0.5 <= found < 0.5


@pytest.mark.parametrize("sample, centre", [(math.nan, 0.5), (0.5, math.inf), (None, 0.5), (0.5, "0.5")])
def test_sampling_offset_refuses(sample, centre):
    with pytest.raises(ValueError):
        measure.sampling_offset_ui(sample, centre)


# ------------------------------------------------------------------------------
# Height against phase
# ------------------------------------------------------------------------------

def twin_humps(tilt):
    """A broad top at 75 mV about 0.48 UI with a 3 mV dip at 0.46 UI, so two humps either side of it;
    tilt (V a UI) makes the early hump taller when negative and the late one when positive."""
    phases = np.arange(256) / 256
    heights = 0.075 * (1 - ((phases - 0.46) / 0.3) ** 2) + tilt * (phases - 0.46)
    return phases, heights - 0.003 * np.exp(-((phases - 0.46) / 0.02) ** 2)


def test_peak_phase_is_the_middle_of_the_top_whichever_hump_is_taller():
    phases, early = twin_humps(-0.02)
    late = twin_humps(+0.02)[1]
    assert phases[np.argmax(early)] < 0.46 < phases[np.argmax(late)]
    middle = measure.peak_phase(phases, early)
    # the tallest phase jumps by more than 0.05 UI, the middle of the top by less than 0.03 UI
    assert phases[np.argmax(late)] - phases[np.argmax(early)] > 0.05
    assert measure.peak_phase(phases, late) == pytest.approx(middle, abs=0.03)
    assert 0.44 < middle < 0.52
    # one hump alone: its own phase
    single = np.exp(-((phases - 0.31) / 0.08) ** 2)
    assert measure.peak_phase(phases, single) == pytest.approx(0.31, abs=1 / 256)


def test_height_at_reads_between_phases_and_refuses_outside():
    phases = np.arange(256) / 256
    heights = 0.1 - 0.2 * np.abs(phases - 0.5)
    assert measure.height_at(phases, heights, 0.5) == pytest.approx(0.1)
    assert measure.height_at(phases, heights, 0.25) == pytest.approx(0.05)
    with pytest.raises(ValueError, match="outside"):
        measure.height_at(phases, heights, 1.2)
    with pytest.raises(ValueError, match="closed"):
        measure.peak_phase(phases, heights - 1)
    with pytest.raises(ValueError):
        measure.peak_phase(phases, heights[:10])
