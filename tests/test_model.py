# ------------------------------------------------------------------------------
# test_model.py            link model: channel, cascade, DFE and codes
# ------------------------------------------------------------------------------
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model import channel, eye, link, stimulus  # noqa: E402
from model import receiver as rx  # noqa: E402
from wickfin import lane, measure  # noqa: E402

UI = link.UI
FREQ = np.arange(1, 401) * 100e6
WIDE = np.arange(1, 1001) * 100e6
LOSSLESS = (channel.Section("lossless", 0.1, 6.5e-9, 0.0, 10e6, 0.0, 0.0, 0.0),)


# ------------------------------------------------------------------------------
# Synthetic receivers
# ------------------------------------------------------------------------------
def pole(freq, corner, gain=1.0):
    return gain / (1 + 1j * freq / corner)


def straight(gain):
    vin = np.linspace(-1.0, 1.0, 41)
    return rx.Curve(vin, gain * vin)


def tanh_curve(gain, limit, points=121):
    vin = np.linspace(-0.6, 0.6, points)
    return rx.Curve(vin, limit * np.tanh(gain * vin / limit))


def ctle(freq, code):
    boost = 10 ** (code / 15 * 6 / 20)
    s = 2j * np.pi * freq
    zero = 2 * np.pi * 2e9
    return 1.6 / boost * (1 + s / zero) / (1 + s / (zero * boost)) / (1 + s / (2 * np.pi * 25e9))


def receiver(freq=FREQ, **changes):
    """A receiver of single-pole blocks, tanh curves and flat noise, gain law 0.8 dB a code."""
    gains = {code: 10 ** ((-2.5 - (31 - code) * 0.8) / 20) for code in rx.VGA_CODES}
    zin = 100 / (1 + 2j * np.pi * freq * 100 * 100e-15)
    flat = np.full(freq.size, 1e-17)
    fields = dict(
        corner="tt", freq=freq,
        zin={code: zin for code in rx.VGA_CODES},
        frontend={code: pole(freq, 20e9, gains[code]) for code in rx.VGA_CODES},
        ctle1={code: ctle(freq, code) for code in rx.CTLE_CODES},
        ctle2={code: ctle(freq, code) for code in rx.CTLE_CODES},
        summer=pole(freq, 15e9, 1.5),
        noise_frontend={code: flat for code in rx.VGA_CODES},
        noise_ctle1={code: flat for code in rx.CTLE_CODES},
        noise_ctle2={code: flat for code in rx.CTLE_CODES},
        noise_summer=flat,
        curve_frontend={code: tanh_curve(gains[code], 1.0) for code in rx.VGA_CODES},
        curve_ctle1=tanh_curve(1.6, 0.6), curve_ctle2=tanh_curve(1.6, 0.6), curve_summer=tanh_curve(1.5, 0.5),
        tap_lsb=2e-3, tap_sign_factor=-1, tap_delay=20e-12, tap_tau=6e-12,
        slicer_zero=0.0, slicer_lsb=2e-3, slicer_range=(-0.12, 0.12), clk_to_sample=30e-12,
        slicer_noise=1e-3, tx_rj=0.3e-12, clk_rj=0.3e-12)
    fields.update(changes)
    return rx.Receiver(**fields)


def poles_receiver(corners=(20e9, 12e9, 30e9)):
    """Matched input, one pole per block and straight curves."""
    frontend, first, summer = corners
    return receiver(
        freq=WIDE,
        zin={code: np.full(WIDE.size, 100.0 + 0j) for code in rx.VGA_CODES},
        frontend={code: pole(WIDE, frontend) for code in rx.VGA_CODES},
        ctle1={code: pole(WIDE, first) for code in rx.CTLE_CODES},
        ctle2={code: np.ones(WIDE.size, complex) for code in rx.CTLE_CODES},
        summer=pole(WIDE, summer, 2.0),
        noise_frontend={code: np.zeros(WIDE.size) for code in rx.VGA_CODES},
        noise_ctle1={code: np.zeros(WIDE.size) for code in rx.CTLE_CODES},
        noise_ctle2={code: np.zeros(WIDE.size) for code in rx.CTLE_CODES},
        noise_summer=np.zeros(WIDE.size),
        curve_frontend={code: straight(1.0) for code in rx.VGA_CODES},
        curve_ctle1=straight(1.0), curve_ctle2=straight(1.0), curve_summer=straight(2.0))


@pytest.fixture(scope="module")
def synthetic():
    return receiver()


@pytest.fixture(scope="module")
def found(synthetic):
    return link.find_codes(synthetic)


def bumps(cursors, at=1e-9, flat=15e-12, edge=20e-12):
    """A pulse response (twice the per-symbol cursors) of flat-topped bumps centred at at + lag UI."""
    time = np.arange(-0.2e-9, 4e-9, 0.5e-12)
    response = np.zeros_like(time)
    for lag, value in cursors.items():
        response += 2 * value * np.clip((flat + edge - np.abs(time - at - lag * UI)) / edge, 0, 1)
    return time, response


# ------------------------------------------------------------------------------
# Channel at the pads
# ------------------------------------------------------------------------------
def test_matched_pads_give_half_of_s21_and_fext():
    matched = receiver(zin={code: np.full(FREQ.size, 100.0 + 0j) for code in rx.VGA_CODES})
    model = link.Link(matched, 10e-9)
    transfers = model.pad_transfers(5)
    index = np.argmin(np.abs(model.bins - channel.NYQUIST))
    f = model.bins[index:index + 1]
    assert 2 * transfers["victim"][index] == pytest.approx(channel.s21(f)[0], rel=1e-9)
    assert 2 * transfers["agg1"][index] == pytest.approx(channel.fext(f, 1)[0], rel=1e-9)
    assert 2 * transfers["agg2"][index] == pytest.approx(channel.fext(f, 2)[0], rel=1e-9)
    assert transfers["victim"][0] == pytest.approx(channel.s21(np.zeros(1), shorted=True)[0] / 2, rel=1e-9)
    assert np.all(transfers["victim"][model.bins > FREQ[-1]] == 0)


def test_open_pads_double_the_matched_voltage():
    lossless = receiver(zin={code: np.full(FREQ.size, 1e9 + 0j) for code in rx.VGA_CODES})
    model = link.Link(lossless, 10e-9, LOSSLESS)
    low = np.argmin(np.abs(model.bins - 1e9))
    assert abs(model.pad_transfers(3)["victim"][low]) == pytest.approx(1.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------
def first_order(time, signal, corner, gain=1.0):
    """Exact response of gain / (1 + s / (2 pi corner)) to a signal taken as linear between samples."""
    tau = 1 / (2 * np.pi * corner)
    step = time[1] - time[0]
    decay = math.exp(-step / tau)
    output = np.zeros_like(signal)
    for n in range(1, signal.size):
        slope = (signal[n] - signal[n - 1]) / step
        output[n] = gain * (signal[n] - slope * tau) + (output[n - 1] - gain * (signal[n - 1] - slope * tau)) * decay
    return output


def test_cascade_of_single_poles_is_their_product():
    corners = (20e9, 12e9, 30e9)
    model = poles_receiver(corners)
    time, response = link.pulse(model, link.Codes(vga=9, ctle=4), sections=LOSSLESS)

    # matched lossless line: half the drive, delayed, at the pads
    delay = LOSSLESS[0].delay * LOSSLESS[0].length
    ramp = stimulus.RAMP
    trapezoid = np.clip(np.minimum((time - delay + ramp / 2) / ramp, (UI + ramp / 2 - time + delay) / ramp), 0, 1)
    expected = 0.5 * 2 * link.AMPLITUDE * trapezoid
    for corner, gain in zip(corners, (1.0, 1.0, 2.0)):
        expected = first_order(time, expected, corner, gain)

    peak = expected.max()
    assert response.max() == pytest.approx(peak, rel=0.01)
    assert np.max(np.abs(response - expected)) < 0.01 * peak
    assert time[np.argmax(response)] == pytest.approx(time[np.argmax(expected)], abs=1e-12)


def test_wiener_stage_compresses_as_its_tanh_curve():
    gain, limit = 0.5, 0.2
    shape = link.unit_slope(tanh_curve(gain, limit))
    bins = np.fft.rfftfreq(64, link.STEP)
    flat = link.on_bins(FREQ, np.full(FREQ.size, gain + 0j), bins)

    # a level that the transfer brings to half the limit comes out tanh(0.5) / 0.5 of linear
    level = 0.5 * limit / gain
    output = link.wiener(np.full(64, level), flat, shape)
    assert output == pytest.approx(np.full(64, limit * math.tanh(0.5)), rel=1e-4)
    assert output[0] / (gain * level) == pytest.approx(0.9242, abs=1e-3)
    small = link.wiener(np.full(64, -1e-4 / gain), flat, shape)
    assert small == pytest.approx(np.full(64, -1e-4), rel=1e-3)


def test_slope_at_zero_from_a_coarse_curve():
    assert link.slope_at_zero(tanh_curve(0.7, 0.3, points=13)) == pytest.approx(0.7, rel=0.01)
    assert link.slope_at_zero(tanh_curve(-0.7, 0.3, points=13)) == pytest.approx(-0.7, rel=0.01)


def test_compression_lowers_the_main_cursor(synthetic):
    linear = receiver(curve_frontend={code: straight(synthetic.frontend[code][0].real) for code in rx.VGA_CODES},
                      curve_ctle1=straight(1.6), curve_ctle2=straight(1.6), curve_summer=straight(1.5))
    codes = link.Codes(vga=20, ctle=8)
    soft = link.one_tap_eye(synthetic, *link.pulse(synthetic, codes)).main
    hard = link.one_tap_eye(linear, *link.pulse(linear, codes)).main
    assert 0.7 * hard < soft < 0.99 * hard


# ------------------------------------------------------------------------------
# Cursors, tap and eye
# ------------------------------------------------------------------------------
def test_known_cursors_give_their_one_tap_eye():
    model = receiver(tap_lsb=1e-3, tap_delay=5e-12, tap_tau=1e-12)
    time, response = bumps({-1: 0.004, 0: 0.1, 1: 0.03, 2: -0.01})
    eye = link.one_tap_eye(model, time, response)
    assert eye.centre == pytest.approx(1e-9, abs=0.5e-12)
    assert eye.main == pytest.approx(0.1, rel=1e-9)
    assert eye.post == pytest.approx(0.03, rel=1e-9)
    assert (eye.tap, eye.tap_sign) == (30, 1)
    assert eye.height == pytest.approx(2 * (0.1 - 0.004 - 0.01), rel=1e-9)

    # the same pulse upside down calls for the other tap sign
    flipped = link.one_tap_eye(model, *bumps({0: 0.1, 1: -0.03}))
    assert (flipped.tap, flipped.tap_sign) == (30, 0)


@pytest.mark.parametrize("factor", [-1, 1])
def test_tap_equal_to_h1_removes_it_and_the_wrong_sign_doubles_it(factor):
    model = receiver(tap_sign_factor=factor, tap_delay=10e-12, tap_tau=1e-12)
    lags = np.arange(-1, 4)
    values = np.array([0.0, 0.08, 0.02, 0.0, 0.0])
    tap, tap_sign = link.tap_code(model, 0.02)
    assert tap == 10
    right = link.residual(model, lags, values, link.tap_step(model, tap, tap_sign))
    wrong = link.residual(model, lags, values, link.tap_step(model, tap, 1 - tap_sign))
    assert right[lags == 1][0] == pytest.approx(0, abs=1e-9)
    assert wrong[lags == 1][0] == pytest.approx(0.04, rel=1e-6)
    assert right[lags == 0][0] == wrong[lags == 0][0] == 0.08


@pytest.mark.parametrize("factor", [-1, 1])
def test_dfe_loop_cancels_h1_on_both_phases(factor):
    """Summer samples of a stream with h0 and h1 are h0 x[k] with the right tap and h0 x[k] + 2 h1 x[k-1] without."""
    model = receiver(tap_sign_factor=factor, tap_delay=20e-12, tap_tau=2e-12)
    main, post = 0.06, 0.02
    bits = stimulus.prbs7(60, 0x7F).astype(float) * 2 - 1
    start, sample = UI, 30e-12
    time = np.arange(0, start + 64 * UI, 0.5e-12)
    index = np.clip(np.floor((time - start - sample + UI / 2) / UI).astype(int), -1, bits.size - 1)
    symbol = np.where(index >= 0, bits[np.maximum(index, 0)], 0.0)
    previous = np.where(index >= 1, bits[np.maximum(index - 1, 0)], 0.0)
    common = main * symbol + post * previous
    tap, tap_sign = link.tap_code(model, post)
    instants = start + np.arange(2, 58) * UI + sample
    expected = main * bits[2:58]
    for sign, wanted in ((tap_sign, expected), (1 - tap_sign, expected + 2 * post * bits[1:57])):
        summer0, summer1, decisions = link.dfe(model, link.Codes(1, 0, tap, sign), time, common, start, sample)
        composite = np.where(np.arange(2, 58) % 2 == 0, np.interp(instants, time, summer0),
                             np.interp(instants, time, summer1))
        assert composite == pytest.approx(wanted, abs=1e-6)
        assert [decisions[k] for k in range(2, 58)] == list(bits[2:58])


def test_tap_settles_with_its_delay_and_time_constant():
    model = receiver(tap_delay=20e-12, tap_tau=10e-12)
    weights = link.tap_settling(model, np.arange(-1, 6))
    first = 1 - math.exp(-60e-12 / 10e-12)
    assert weights[2] == pytest.approx(first, rel=1e-9)
    assert weights[4] == pytest.approx((1 - first) * (1 - math.exp(-16)), rel=1e-6)
    assert weights[[0, 1, 3, 5]] == pytest.approx(0)


# ------------------------------------------------------------------------------
# Aggressor phase and code choice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("larger", [0, 1])
def test_worst_aggressor_phase_with_unequal_peaks_in_either_order(larger):
    heights = [0.004, 0.004]
    heights[larger] = 0.01
    time, response = bumps({0: heights[0], 0.5: heights[1]}, at=2.3e-9, flat=0.0, edge=5e-12)
    start, sample = UI, 2.2e-9
    phase, peak = link.worst_phase(time, response, start, sample)
    at = 2.3e-9 + 0.5 * UI * larger
    assert peak == pytest.approx(0.01, rel=0.02)
    assert phase == pytest.approx(((start + sample - at) / UI) % 1.0, abs=1 / 64 + 1e-9)


def test_ctle_ties_go_to_the_higher_code():
    assert link.pick_ctle({3: 1.000, 7: 0.995, 9: 0.97}) == 7
    assert link.pick_ctle({3: 0.995, 7: 1.000, 9: 0.97}) == 7
    assert link.pick_ctle({3: 1.000, 7: 0.985}) == 3
    assert link.pick_ctle({3: 0.985, 7: 1.000}) == 7


def test_found_codes_follow_their_rules(synthetic, found):
    pulses = link.pulse_link(synthetic)
    mains = {vga: link.one_tap_eye(synthetic, *link.pulse(synthetic, link.Codes(vga, found.ctle), link=pulses)).main
             for vga in (found.vga - 1, found.vga, found.vga + 1)}
    miss = {vga: abs(main - link.MAIN_TARGET) for vga, main in mains.items()}
    assert miss[found.vga] <= min(miss.values())
    assert mains[found.vga - 1] < link.MAIN_TARGET < mains[found.vga + 1]
    assert found.tap == round(found.figures["post_mv"] * 1e-3 / synthetic.tap_lsb)
    assert found.tap_sign == 1
    assert all(0 <= phase < 1 for phase in found.aggressor_phases)
    assert found.figures["eye_mv"] > 0


def test_simulated_stream_is_the_sum_of_pulses(synthetic):
    linear = receiver(curve_frontend={code: straight(synthetic.frontend[code][0].real) for code in rx.VGA_CODES},
                      curve_ctle1=straight(1.6), curve_ctle2=straight(1.6), curve_summer=straight(1.5))
    codes = link.Codes(vga=20, ctle=10)
    time, response = link.pulse(linear, codes)
    bits = stimulus.prbs7(60, 0x7F)
    start, sample = UI, time[np.argmax(response)]
    wave_time, summer0, _ = link.simulate(linear, codes, bits, start, [], start + 60 * UI, sample)
    symbols = bits.astype(float) * 2 - 1
    for k in (20, 25, 28):
        expected = sum(symbols[j] * np.interp(sample + (k - j) * UI, time, response) / 2 for j in range(bits.size))
        simulated = np.interp(start + k * UI + sample, wave_time, summer0)
        assert simulated == pytest.approx(expected, abs=5e-3 * response.max())


def test_simulated_lane_eye_is_centred_on_the_sample(synthetic, found):
    plan = lane.Plan(ui_count=160)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    aggressors = [(bits, UI * (1 + ppm), phase * UI)
                  for (*_, ppm), bits, phase in zip(lane.AGGRESSORS, lane.aggressor_bits(plan), found.aggressor_phases)]
    time, summer0, summer1 = link.simulate(synthetic, found, sent, plan.start, aggressors, plan.stop, found.sample)
    assert time[-1] == pytest.approx(plan.stop, abs=1e-12)
    first = plan.start + found.sample - UI / 2 + 12 * UI
    last = 12 + int((time[-1] - first) / UI) - 1
    waveform = eye.composite(time, summer0, summer1, first, UI)
    height, centre, width = eye.eye(time, waveform, UI, first, sent[12:last])
    assert height > 0.5 * found.figures["eye_crosstalk_mv"] * 1e-3
    assert abs(measure.sampling_offset_ui(0.5, centre)) < 0.05


def test_aggressor_edge_before_time_zero_keeps_its_ramp():
    time = np.arange(0, 200e-12, 0.5e-12)
    wave = link.drive([1, 1], UI, 5e-12, 150e-12, time)
    ramp = stimulus.RAMP
    assert np.interp(5e-12, time, wave) == pytest.approx(link.AMPLITUDE / 2, rel=1e-6)
    assert np.interp(5e-12 + ramp / 4, time, wave) == pytest.approx(0.75 * link.AMPLITUDE, rel=1e-6)
    assert wave[0] == pytest.approx(link.AMPLITUDE * (ramp / 2 - 5e-12) / ramp, rel=1e-6)


# ------------------------------------------------------------------------------
# Garbled measurements
# ------------------------------------------------------------------------------
def garbled(name):
    good = receiver()
    if name == "missing code":
        return {"ctle1": {code: value for code, value in good.ctle1.items() if code != 7}}
    if name == "nan":
        summer = good.summer.copy()
        summer[10] = np.nan
        return {"summer": summer}
    if name == "wrong length":
        return {"zin": {**good.zin, 4: good.zin[4][:-1]}}
    if name == "negative density":
        noise = good.noise_summer.copy()
        noise[3] = -1e-18
        return {"noise_summer": noise}
    if name == "missing curve":
        return {"curve_frontend": {code: curve for code, curve in good.curve_frontend.items() if code != 0}}
    if name == "flat curve":
        return {"curve_summer": rx.Curve(np.linspace(-1, 1, 9), np.zeros(9))}
    return {"tap_sign_factor": 0}


@pytest.mark.parametrize("name", ["missing code", "nan", "wrong length", "negative density", "missing curve",
                                  "tap sign factor 0"])
def test_garbled_measurement_is_refused(name):
    with pytest.raises(rx.MeasurementError):
        receiver(**garbled(name))


def test_flat_curve_is_refused_by_the_model():
    model = receiver(**garbled("flat curve"))
    with pytest.raises(rx.MeasurementError):
        link.pulse(model, link.Codes(vga=10, ctle=5))


def test_kickback_dips_each_phase_at_its_own_instants():
    model = receiver(kick_depth=0.1, kick_onset=-10e-12, kick_peak=-5e-12, kick_tau=10e-12)
    start, sample = UI, 30e-12
    time = np.arange(0, 2e-9, 0.25e-12)
    first = start + sample
    for phase in (0, 1):
        shape = link.kick_shape(model, time, first, phase)
        instant = first + phase * UI + 4 * UI
        assert np.interp(instant - 10e-12, time, shape) == pytest.approx(0.0, abs=1e-9)
        assert np.interp(instant - 7.5e-12, time, shape) == pytest.approx(0.5, abs=1e-3)
        assert np.interp(instant - 5e-12, time, shape) == pytest.approx(1.0, abs=1e-3)
        assert np.interp(instant + 5e-12, time, shape) == pytest.approx(math.exp(-1), abs=1e-3)
        # the other phase's instant, one UI away, sees only the tail
        assert np.interp(instant + UI - 5e-12, time, shape) < 1e-3
    assert not link.kick_shape(receiver(), time, first, 0).any()


def test_kickback_scales_both_summers_at_the_sampling_instant(synthetic, found):
    plan = lane.Plan(ui_count=60)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    kicked = replace(synthetic, kick_depth=0.1, kick_onset=-10e-12, kick_peak=-5e-12, kick_tau=10e-12)
    _, plain0, plain1 = link.simulate(synthetic, found, sent, plan.start, [], plan.stop, found.sample)
    time, dip0, dip1 = link.simulate(kicked, found, sent, plan.start, [], plan.stop, found.sample)
    for k in range(10, 26):
        # the grid point nearest the deepest dip, which need not fall on the grid
        index = int(np.argmin(np.abs(time - (plan.start + k * UI + found.sample - 5e-12))))
        assert time[index] < plan.stop
        plain, dipped = (plain0, dip0) if k % 2 == 0 else (plain1, dip1)
        assert dipped[index] / plain[index] == pytest.approx(0.9, abs=2e-3)
        other, alone = (dip1, plain1) if k % 2 == 0 else (dip0, plain0)
        assert other[index] / alone[index] == pytest.approx(1.0, abs=1e-4)
