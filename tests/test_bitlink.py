# ------------------------------------------------------------------------------
# test_bitlink.py          beat-by-beat slice model for the logic
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bitlink, link, stimulus  # noqa: E402
from model.bitlink import BitLink, SliceCodes  # noqa: E402
from test_model import LOSSLESS, bumps, poles_receiver, receiver  # noqa: E402

UI = link.UI
QUIET = (0, 0, 0, 0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def stream(beats):
    """Data bits in UI order from (data0, data1, err0, err1) beats, by the beat bit map."""
    bits = []
    for data0, data1, _, _ in beats:
        for index in range(4):
            bits += [(data0 >> index) & 1, (data1 >> index) & 1]
    return np.array(bits, np.uint8)


def errors(beats):
    bits = []
    for _, _, err0, err1 in beats:
        for index in range(4):
            bits += [(err0 >> index) & 1, (err1 >> index) & 1]
    return np.array(bits, np.uint8)


def run(model, codes, count):
    """Beats and the samples of each, concatenated in UI order."""
    beats, samples = [], []
    for _ in range(count):
        beats.append(model.beat(codes))
        samples.append(model.samples)
    return beats, np.concatenate(samples)


def symbols(bits):
    return 2.0 * np.asarray(bits, float) - 1


@pytest.fixture
def shaped(monkeypatch):
    """Replace the pulses by bumps: shaped(victim cursors, agg1 cursors, agg2 cursors) with bumps' lags."""
    def install(victim, first=None, second=None):
        shapes = {"victim": bumps(victim), "agg1": bumps(first or {}), "agg2": bumps(second or {})}

        def pulse(receiver, codes, source="victim", **settings):
            return shapes[source]
        monkeypatch.setattr(link, "pulse", pulse)
    return install


# ------------------------------------------------------------------------------
# Decisions and samples
# ------------------------------------------------------------------------------
def test_clean_channel_decides_the_sent_bits_by_the_beat_map():
    model = BitLink(poles_receiver(), sections=LOSSLESS)
    beats, _ = run(model, SliceCodes(9, 4, 0, 0, QUIET), 200)
    received = stream(beats)
    assert model.ui == received.size == 1600
    assert np.array_equal(received, model.sent)
    assert np.array_equal(model.sent, stimulus.prbs7(1600, stimulus.SENT_STATE))

    # data0 and data1 exchanged no longer read the sent bits
    swapped = stream([(data1, data0, err0, err1) for data0, data1, err0, err1 in beats])
    assert np.count_nonzero(swapped != model.sent) > 400


def test_amplitude_drives_the_victim_only(monkeypatch):
    shapes = {"victim": bumps({0: 0.1, 1: 0.02}), "agg1": bumps({0: 0.01}), "agg2": bumps({-0.5: 0.01})}
    drives = []

    def pulse(receiver, codes, amplitude=link.AMPLITUDE, source="victim", **settings):
        drives.append((source, amplitude))
        time, response = shapes[source]
        return time, response * amplitude / link.AMPLITUDE
    monkeypatch.setattr(link, "pulse", pulse)

    codes = SliceCodes(20, 10, 0, 0, QUIET)
    full = run(BitLink(receiver(), noise=False, aggressors=False), codes, 50)[1]
    BitLink(receiver(), amplitude=link.AMPLITUDE / 4).pair(20, 10)
    assert drives[1:] == [("victim", link.AMPLITUDE / 4), ("agg1", link.AMPLITUDE), ("agg2", link.AMPLITUDE)]
    weak = run(BitLink(receiver(), noise=False, aggressors=False, amplitude=link.AMPLITUDE / 4), codes, 50)[1]
    assert weak == pytest.approx(full / 4, abs=1e-12)


def test_samples_are_the_sum_of_known_cursors_times_the_sent_symbols(shaped):
    cursors = {-1: 0.004, 0: 0.1, 1: 0.03, 2: -0.01}
    shaped(cursors)
    model = BitLink(receiver(), noise=False, aggressors=False)
    assert model.pair(20, 10).sample == pytest.approx(1e-9, abs=0.5e-12)
    _, samples = run(model, SliceCodes(20, 10, 0, 0, QUIET), 40)

    # the driver is quiet before bit 0, and bit 320 is already made for the precursor
    sent = np.concatenate((np.zeros(2), symbols(model.victim.bits(321))))
    expected = sum(value * sent[2 - lag:2 - lag + 320] for lag, value in cursors.items())
    assert samples == pytest.approx(expected, abs=1e-9)
    assert samples[0] == pytest.approx(0.1 * sent[2] + 0.004 * sent[3], abs=1e-9)


@pytest.mark.parametrize("factor", [-1, 1])
def test_tap_at_h1_removes_it_and_the_wrong_sign_doubles_it(shaped, factor):
    shaped({0: 0.1, 1: 0.03})
    model = receiver(tap_lsb=1e-3, tap_sign_factor=factor, tap_delay=5e-12, tap_tau=1e-12)
    subtract = 1 if factor == -1 else 0
    for tap_sign, doubled in ((subtract, 0.0), (1 - subtract, 0.06)):
        bench = BitLink(model, noise=False, aggressors=False)
        beats, samples = run(bench, SliceCodes(20, 10, 30, tap_sign, QUIET), 40)
        sent = symbols(bench.sent)
        assert samples[1:] == pytest.approx(0.1 * sent[1:] + doubled * sent[:-1], abs=1e-9)
        assert np.array_equal(stream(beats), bench.sent)

        # the tap holds -1 before the first decision
        assert samples[0] == pytest.approx(0.1 * sent[0] + (0.03 if doubled == 0 else -0.03), abs=1e-9)


def test_tap_follows_the_other_phase_data_slicer(shaped):
    shaped({0: 0.1, 1: 0.03})
    model = receiver(tap_lsb=1e-3, tap_delay=5e-12, tap_tau=1e-12)
    bench = BitLink(model, noise=False, aggressors=False, offsets=(0.0, 1.0, 0.0, 0.0))
    beats, samples = run(bench, SliceCodes(20, 10, 30, 1, QUIET), 40)
    sent = symbols(bench.sent)

    # d1 never decides a one, so phase 0 has the tap of -1 and phase 1 the tap of the right bit
    assert samples[2::2] == pytest.approx(0.1 * sent[2::2] + 0.03 * sent[1:-1:2] + 0.03, abs=1e-9)
    assert samples[1::2] == pytest.approx(0.1 * sent[1::2], abs=1e-9)
    received = stream(beats)
    assert np.array_equal(received[0::2], bench.sent[0::2])
    assert not received[1::2].any()


def test_error_slicer_at_a_level_reads_the_ones_above_it(shaped):
    shaped({0: 0.1, 1: 0.03})
    bench = BitLink(receiver(), noise=False, aggressors=False)
    beats, samples = run(bench, SliceCodes(20, 10, 0, 0, (0, 0, 50, 20)), 100)
    sent = bench.sent.astype(bool)
    after_one = np.concatenate(([False], sent[:-1]))

    # ones sit at 0.13 after a one and 0.07 after a zero; e0 at 0.1 and e1 at 0.04
    read = errors(beats).astype(bool)
    assert np.array_equal(read[0::2], (sent & after_one)[0::2])
    assert np.array_equal(read[1::2], sent[1::2])
    assert np.mean(read[0::2][sent[0::2]]) == pytest.approx(np.mean(samples[0::2][sent[0::2]] > 0.1))
    assert 0.4 < np.mean(read[0::2][sent[0::2]]) < 0.6


def test_thresholds_clip_to_the_range_for_either_sign_of_the_lsb():
    rising = BitLink(receiver(slicer_zero=0.01, slicer_lsb=2e-3), offsets=(0.0, 0.001, 0.0, 0.0))
    assert rising.thresholds((63, 10, -10, -64)) == pytest.approx([0.12, 0.031, -0.01, -0.118])
    falling = BitLink(receiver(slicer_zero=0.01, slicer_lsb=-2e-3))
    assert falling.thresholds((63, 10, -10, -64)) == pytest.approx([-0.116, -0.01, 0.03, 0.12])


# ------------------------------------------------------------------------------
# Mute, noise and trims
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lsb", [2e-3, -2e-3])
def test_muted_ones_density_crosses_half_at_each_slicer_zero_code(lsb):
    offsets = (0.0, 0.004, -0.004, 0.008)
    model = receiver(slicer_zero=0.01, slicer_lsb=lsb)
    bench = BitLink(model, offsets=offsets)
    centre = [-(model.slicer_zero + offset) / lsb for offset in offsets]
    assert centre == pytest.approx([-5, -7, -3, -9] if lsb > 0 else [5, 7, 3, 9])

    density = {}
    for shift in (-1, 0, 1):
        trims = tuple(int(round(code)) + shift for code in centre)
        beats, _ = run(bench, SliceCodes(0, 8, 0, 0, trims), 800)
        data, read = stream(beats), errors(beats)
        density[shift] = [np.mean(data[0::2]), np.mean(data[1::2]), np.mean(read[0::2]), np.mean(read[1::2])]

    # one code either side moves the threshold by 2 mV against about 1.6 mV of noise
    rising = 1 if lsb > 0 else -1
    for slicer in range(4):
        assert density[0][slicer] == pytest.approx(0.5, abs=0.05)
        assert density[-rising][slicer] > 0.8
        assert density[rising][slicer] < 0.2


def test_mute_keeps_only_the_noise_after_the_front_end():
    zero = np.zeros(400)
    model = receiver(noise_frontend={code: np.full(400, 1e-13) for code in range(32)},
                     noise_ctle1={code: zero for code in range(16)}, noise_ctle2={code: zero for code in range(16)},
                     noise_summer=np.full(400, 1e-17))
    bench = BitLink(model)
    assert bench.pair(0, 8).noise == pytest.approx(math.sqrt(1e-17 * 40e9), rel=1e-9)
    assert bench.pair(20, 8).noise > 100 * bench.pair(0, 8).noise
    _, samples = run(bench, SliceCodes(0, 8, 0, 0, QUIET), 1000)
    assert np.std(samples) == pytest.approx(math.sqrt(1e-17 * 40e9), rel=0.04)
    assert abs(np.mean(samples)) < 5e-5


def test_data_and_error_slicers_share_the_circuit_noise_of_their_ui():
    model = receiver()
    bench = BitLink(model)
    beats, _ = run(bench, SliceCodes(0, 8, 0, 0, QUIET), 1000)
    data, read = stream(beats), errors(beats)

    # two slicers at 0 agree with probability 1 - arccos(rho) / pi, rho the shared part of the variance
    shared = bench.pair(0, 8).noise ** 2
    rho = shared / (shared + model.slicer_noise ** 2)
    assert 0.55 < rho < 0.65
    assert np.mean(data == read) == pytest.approx(1 - math.acos(rho) / math.pi, abs=0.03)
    assert np.mean(data[1:] == data[:-1]) == pytest.approx(0.5, abs=0.03)


def test_muted_slicers_read_zeros_without_noise():
    bench = BitLink(receiver(slicer_zero=0.01), noise=False)
    beats, samples = run(bench, SliceCodes(0, 8, 0, 0, QUIET), 10)
    assert beats == [(0, 0, 0, 0)] * 10
    assert not samples.any()
    beats, _ = run(bench, SliceCodes(0, 8, 0, 0, (-6, -6, -6, -6)), 10)
    assert beats == [(15, 15, 15, 15)] * 10


def test_same_seed_same_bits_and_another_seed_other_noise():
    codes = SliceCodes(0, 8, 0, 0, (0, 0, 1, -1))
    first = run(BitLink(receiver(), seed=3), codes, 200)
    second = run(BitLink(receiver(), seed=3), codes, 200)
    other = run(BitLink(receiver(), seed=4), codes, 200)
    assert first[0] == second[0]
    assert np.array_equal(first[1], second[1])
    assert first[0] != other[0]
    assert np.count_nonzero(first[1] != other[1]) == first[1].size


# ------------------------------------------------------------------------------
# Aggressors
# ------------------------------------------------------------------------------
def test_aggressors_add_their_bits_at_their_phase_and_rate(shaped):
    shaped({0: 0.1}, {0: 0.01}, {-0.5: -0.004})
    model = receiver()
    codes = SliceCodes(20, 10, 0, 0, QUIET)
    quiet, noisy = BitLink(model, noise=False, aggressors=False), BitLink(model, noise=False)
    (_, order1, state1, _), (_, order2, state2, _) = stimulus.AGGRESSORS
    first = symbols(stimulus.prbs((1 << order1) - 1, order1, state1))
    second = symbols(stimulus.prbs((1 << order2) - 1, order2, state2))
    assert [ppm for *_, ppm in stimulus.AGGRESSORS] == [100e-6, -100e-6]
    assert (first.size, second.size) == (511, 2047)

    # at first the launches line up with the victim bits
    _, alone = run(quiet, codes, 100)
    _, crossed = run(noisy, codes, 100)
    uis = np.arange(800)
    assert crossed - alone == pytest.approx(0.01 * first[uis % 511] - 0.004 * second[uis % 2047], abs=1e-9)

    # near UI 50,000 agg1 has slipped 5 launches behind and agg2 run 5 ahead
    run(quiet, codes, 6150)
    run(noisy, codes, 6150)
    _, alone = run(quiet, codes, 100)
    _, crossed = run(noisy, codes, 100)
    uis = 8 * 6250 + np.arange(800)
    late = (0.01 * first[np.rint(uis / 1.0001).astype(int) % 511]
            - 0.004 * second[np.rint(uis / 0.9999).astype(int) % 2047])
    assert crossed - alone == pytest.approx(late, abs=1e-9)
    assert np.count_nonzero(np.rint(uis / 1.0001) != uis - 5) == 0


def test_aggressors_off_and_on_through_the_channel():
    model = receiver()
    codes = SliceCodes(20, 10, 12, 1, QUIET)
    quiet, noisy = BitLink(model, noise=False, aggressors=False), BitLink(model, noise=False)
    alone, crossed = run(quiet, codes, 300)[1], run(noisy, codes, 300)[1]
    difference = crossed - alone
    assert quiet.pair(20, 10).crosstalk is None
    assert 1e-4 < np.std(difference) < 0.2 * np.std(alone)
    assert np.array_equal(quiet.sent, noisy.sent)


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------
def reference_prbs31(count, state=0x7FFFFFFF):
    bits = []
    for _ in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits.append(bit)
    return np.array(bits, np.uint8)


def test_prbs31_pattern_follows_its_recurrence():
    model = BitLink(poles_receiver(), sections=LOSSLESS, pattern="prbs31", state=0x1234567)
    beats, _ = run(model, SliceCodes(9, 4, 0, 0, QUIET), 700)
    assert np.array_equal(model.sent, reference_prbs31(5600, 0x1234567))
    assert np.array_equal(stream(beats), model.sent)
    assert np.array_equal(bitlink.prbs31(5000), reference_prbs31(5000))
    assert 0.45 < np.mean(model.sent) < 0.55


def test_prbs7_state_and_a_driver_stuck_at_zero():
    model = BitLink(poles_receiver(), sections=LOSSLESS, state=0x35)
    run(model, SliceCodes(9, 4, 0, 0, QUIET), 20)
    assert np.array_equal(model.sent, stimulus.prbs7(160, 0x35))

    stuck = BitLink(poles_receiver(), sections=LOSSLESS, pattern="zeros")
    beats, samples = run(stuck, SliceCodes(9, 4, 0, 0, QUIET), 20)
    assert beats == [(0, 0, 0, 0)] * 20
    assert not stuck.sent.any() and stuck.sent.size == 160
    assert np.all(samples[40:] < -0.5)


# ------------------------------------------------------------------------------
# Pulse sets and garbled input
# ------------------------------------------------------------------------------
def test_codes_among_ten_pairs_compute_ten_pulse_sets(monkeypatch):
    calls = []
    pulse = link.pulse

    def counted(*args, **kwargs):
        calls.append(kwargs.get("source", "victim"))
        return pulse(*args, **kwargs)
    monkeypatch.setattr(link, "pulse", counted)

    bench = BitLink(receiver())
    pairs = [(12 + index, index + 4) for index in range(10)]
    for number in range(20000):
        vga, ctle = pairs[(number // 4) % 10]
        bench.beat(SliceCodes(vga, ctle, number % 20, 1, (number % 7, 0, 30, 30)))
    assert bench.pulse_sets == 10
    assert sorted(calls) == sorted(["victim", "agg1", "agg2"] * 10)
    assert bench.ui == 160000


@pytest.mark.parametrize("fields", [
    dict(vga=32), dict(vga=-1), dict(vga=2.0), dict(vga=True), dict(ctle=16), dict(tap=64), dict(tap="3"),
    dict(tap_sign=2), dict(trims=(0, 0, 0)), dict(trims=(0, 0, 0, 64)), dict(trims=(0, 0, -65, 0)),
    dict(trims="0000"), dict(trims=(0, 0, 0.5, 0)), dict(trims=None)])
def test_garbled_codes_are_refused(fields):
    codes = dict(vga=20, ctle=10, tap=12, tap_sign=1, trims=QUIET)
    codes.update(fields)
    with pytest.raises(ValueError):
        SliceCodes(**codes)


@pytest.mark.parametrize("arguments", [
    dict(pattern="prbs9"), dict(pattern="zeros", state=1), dict(state=0), dict(state=0x80),
    dict(pattern="prbs31", state=0), dict(pattern="prbs31", state=1 << 31), dict(offsets=(0, 0, 0)),
    dict(offsets=(0, 0, math.nan, 0)), dict(noise=1), dict(seed=-1), dict(aggressors="yes"), dict(amplitude=0.0),
    dict(amplitude=-0.4), dict(amplitude=math.inf)])
def test_garbled_bench_settings_are_refused(arguments):
    with pytest.raises(ValueError):
        BitLink(receiver(), **arguments)


@pytest.mark.parametrize("model", [None, "receiver_tt.pkl", {"corner": "tt"}])
def test_a_receiver_of_the_wrong_type_is_refused(model):
    with pytest.raises(ValueError):
        BitLink(model)


def test_a_beat_takes_slice_codes_only():
    bench = BitLink(receiver())
    with pytest.raises(ValueError):
        bench.beat((20, 10, 12, 1, QUIET))
    assert bench.ui == 0
    assert SliceCodes(20, 10, 12, 1, [1, 2, 3, 4]).trims == (1, 2, 3, 4)
