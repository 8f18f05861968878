# ------------------------------------------------------------------------------
# test_stateye.py          statistical eye, bathtub and reach
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tests")]
from model import link, reach, stateye  # noqa: E402
from model import receiver as rx  # noqa: E402
from test_model import bumps, receiver  # noqa: E402

STEP = stateye.VOLT_STEP


def log10_q(x):
    return math.log10(0.5 * math.erfc(x / math.sqrt(2)))


# ------------------------------------------------------------------------------
# Gaussian tails
# ------------------------------------------------------------------------------
def test_log_erfc_matches_erfc_and_its_far_tail():
    x = np.array([-4.0, -1.0, 0.0, 0.3, 1.0, 2.5, 6.0, 12.0, 25.0])
    assert np.exp(stateye.log_erfc(x)) == pytest.approx([math.erfc(value) for value in x], rel=2e-7)

    # past the underflow of erfc, the asymptotic series
    for value in (30.0, 60.0, 200.0):
        series = -value ** 2 - math.log(value * math.sqrt(math.pi)) + math.log(1 - 1 / (2 * value ** 2))
        assert stateye.log_erfc(value) == pytest.approx(series, abs=1e-6)
    assert math.erfc(40.0) == 0.0 and np.isfinite(stateye.log_erfc(40.0))


# ------------------------------------------------------------------------------
# Distributions and error rate
# ------------------------------------------------------------------------------
def test_distribution_of_two_cursors():
    first, probabilities, spread = stateye.distribution([3 * STEP, -1 * STEP, 0.2 * STEP])
    values = (first + np.arange(probabilities.size)) * STEP
    held = probabilities > 0
    assert values[held] == pytest.approx(np.array([-4, -2, 2, 4]) * STEP)
    assert probabilities[held] == pytest.approx([0.25] * 4)
    assert spread == pytest.approx((0.2 * STEP) ** 2)


@pytest.mark.parametrize("main, sigma", [(10e-3, 1e-3), (60e-3, 1e-3)])
def test_gaussian_eye_gives_the_erfc_figure(main, sigma):
    rate = stateye.log_error_rate(main, stateye.distribution([]), sigma, 0.0) / math.log(10)
    if main / sigma < 30:
        assert rate == pytest.approx(log10_q(main / sigma), abs=1e-6)
    else:
        # erfc underflows here, so the figure comes from the series for log Q
        x = main / sigma
        series = (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(1 - 1 / x ** 2)) / math.log(10)
        assert rate == pytest.approx(series, abs=1e-4)


def test_offset_and_isi_move_the_rate_as_expected():
    main, sigma, offset = 12e-3, 1e-3, 1e-3
    rate = stateye.log_error_rate(main, stateye.distribution([]), sigma, offset) / math.log(10)
    expected = math.log10(0.5 * (10 ** log10_q((main - offset) / sigma) + 10 ** log10_q((main + offset) / sigma)))
    assert rate == pytest.approx(expected, abs=1e-6)

    cursors = [40 * STEP, -20 * STEP]
    rate = stateye.log_error_rate(main, stateye.distribution(cursors), sigma, 0.0) / math.log(10)
    sums = [main + a * cursors[0] + b * cursors[1] for a in (1, -1) for b in (1, -1)]
    expected = math.log10(sum(10 ** log10_q(value / sigma) for value in sums) / 4)
    assert rate == pytest.approx(expected, abs=1e-6)


def test_jitter_average_of_an_exponential_tail():
    """For log r = b t, a Gaussian offset of rms s gives log r = b t + (b s)^2 / 2."""
    phases = np.linspace(-1.0, 1.0, 401)
    slope, jitter = 20.0, 0.05
    averaged = stateye.jittered(phases, slope * phases, jitter)
    middle = np.abs(phases) < 0.5
    assert averaged[middle] == pytest.approx(slope * phases[middle] + (slope * jitter) ** 2 / 2, abs=1e-3)


# ------------------------------------------------------------------------------
# Noise and bathtub
# ------------------------------------------------------------------------------
def test_block_noise_is_carried_through_the_blocks_after_it():
    freq = np.arange(1, 401) * 100e6
    flat = np.ones(freq.size, complex)
    densities = (1e-18, 2e-18, 3e-18, 4e-18)
    model = receiver(
        freq=freq,
        zin={code: 100 * flat for code in rx.VGA_CODES},
        frontend={code: flat for code in rx.VGA_CODES},
        ctle1={code: 2 * flat for code in rx.CTLE_CODES},
        ctle2={code: 3 * flat for code in rx.CTLE_CODES},
        summer=0.5 * flat,
        noise_frontend={code: np.full(freq.size, densities[0]) for code in rx.VGA_CODES},
        noise_ctle1={code: np.full(freq.size, densities[1]) for code in rx.CTLE_CODES},
        noise_ctle2={code: np.full(freq.size, densities[2]) for code in rx.CTLE_CODES},
        noise_summer=np.full(freq.size, densities[3]))
    gains = ((2 * 3 * 0.5) ** 2, (3 * 0.5) ** 2, 0.5 ** 2, 1.0)
    expected = math.sqrt(freq[-1] * sum(density * gain for density, gain in zip(densities, gains)))
    assert stateye.circuit_noise(model, link.Codes(vga=4, ctle=2)) == pytest.approx(expected, rel=1e-9)


def test_bathtub_of_known_cursors():
    model = receiver(tap_lsb=1e-3, tap_delay=5e-12, tap_tau=1e-12)
    victim = bumps({0: 0.02, 1: 0.006, 2: 0.004})
    codes = link.Codes(vga=1, ctle=0, tap=6, tap_sign=1)
    phases, rates = stateye.bathtub(model, codes, victim, [], 1e-9, 2e-3, 1e-15, 0.0)
    centre = np.argmin(np.abs(phases))
    expected = math.log10(0.5 * (10 ** log10_q(0.024 / 2e-3) + 10 ** log10_q(0.016 / 2e-3)))
    assert rates[centre] == pytest.approx(expected, abs=1e-3)
    assert rates[centre] == pytest.approx(rates.min(), abs=1e-6)
    assert rates[0] > -1 and rates[-1] > -1


@pytest.fixture(scope="module")
def estimate():
    synthetic = receiver()
    found = link.find_codes(synthetic)
    return synthetic, found, stateye.estimate(synthetic, found)


def test_estimate_states_what_it_assumed(estimate):
    synthetic, found, result = estimate
    assumed = result.assumed
    assert assumed["offset_v"] == pytest.approx(synthetic.slicer_lsb / 2)
    assert assumed["jitter_rms_s"] == pytest.approx(math.hypot(synthetic.tx_rj, synthetic.clk_rj))
    assert assumed["noise_rms_v"] == pytest.approx(math.hypot(assumed["circuit_noise_rms_v"], synthetic.slicer_noise))
    assert abs(result.phase) < 0.15
    phases, rates = result.bathtub
    # the rate at the sampling instant, which the lowest need not be
    assert result.log10_ber == pytest.approx(rates[np.argmin(np.abs(phases))])
    assert result.log10_ber >= rates.min()
    assert result.log10_ber < stateye.TARGET


def test_more_noise_raises_the_estimate(estimate):
    synthetic, found, result = estimate
    noisy = receiver(slicer_noise=8e-3)
    assert stateye.estimate(noisy, found).log10_ber > result.log10_ber + 5


def test_reach_span_of_covered_points():
    def point(loss, rate, inside=True):
        fake = stateye.Estimate(rate, 0.0, (np.zeros(1), np.zeros(1)), {})
        return reach.Point(0.1, loss, None, fake, inside)
    points = [point(8, -20), point(12, -15), point(16, -13), point(20, -9), point(24, -3), point(4, -30, False)]
    assert reach.covered_span(points) == (8, 16)
    assert reach.covered_span(points[3:]) is None


def test_codes_inside_their_ranges():
    def found(vga, ctle, eye_mv):
        return link.Found(vga, ctle, 0, 1, 0.0, (0.0, 0.0), {"eye_crosstalk_mv": eye_mv})
    assert reach.inside(found(12, 7, -5.0))
    assert not reach.inside(found(31, 7, 20.0))
    assert not reach.inside(found(1, 7, 20.0))
    assert reach.inside(found(12, 15, 20.0))
    assert not reach.inside(found(12, 15, -5.0))
    assert not reach.inside(found(12, 0, -5.0))


def test_longer_host_trace_loses_more():
    short, long = (reach.loss_db(reach.with_host_trace(length)) for length in (0.1, 0.4))
    nominal = reach.loss_db(reach.with_host_trace(0.2535))
    assert short < nominal < long
    assert 16.0 <= nominal <= 16.5


def test_kickback_raises_the_rate_at_the_sampling_instant(estimate):
    synthetic, found, plain = estimate
    kicked = replace(synthetic, kick_depth=0.3, kick_onset=-10e-12, kick_peak=-2e-12, kick_tau=10e-12)
    dipped = stateye.estimate(kicked, found)
    phases, rates = dipped.bathtub
    far = np.abs(phases) > 0.3
    assert dipped.log10_ber > plain.log10_ber + 1
    # only the jitter average reaches out to these
    assert rates[far] == pytest.approx(plain.bathtub[1][far], abs=0.1)
