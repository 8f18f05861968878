# ------------------------------------------------------------------------------
# test_codes.py            pulse response and code search
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import codes  # noqa: E402

STEP = 50e6
FREQ = np.arange(1, 801) * STEP


def delayed(gain, delay):
    return gain * np.exp(-2j * np.pi * FREQ * delay)


def test_flat_channel_gives_the_pulse_back():
    time, pulse = codes.pulse_response(FREQ, delayed(0.5, 1e-9))
    assert pulse.max() == pytest.approx(0.5, rel=0.03)
    centre = time[pulse > 0.25]
    assert centre.mean() == pytest.approx(1e-9 + 40e-12, abs=2e-12)


def test_sign_and_delay_are_kept():
    time, pulse = codes.pulse_response(FREQ, delayed(-1.0, 2e-9))
    assert pulse.min() == pytest.approx(-1.0, rel=0.03)
    assert time[pulse < -0.5].mean() == pytest.approx(2e-9 + 40e-12, abs=2e-12)


def test_dfe_eye_of_known_cursors():
    # pulse with main 0.1 and first post-cursor 0.04, second 0.01: a tap cancels h1 only
    time = np.arange(0, 4e-9, 0.5e-12)
    pulse = np.zeros_like(time)
    for index, value in ((0, 0.1), (1, 0.04), (2, 0.01)):
        pulse += value * np.exp(-((time - 1e-9 - index * 80e-12) / 8e-12) ** 2)
    eye, sample, main, post = codes.dfe_eye(time, pulse, amplitude=1.0)
    assert sample == pytest.approx(1e-9, abs=2e-12)
    assert main == pytest.approx(0.1, rel=0.01)
    assert post == pytest.approx(0.04, rel=0.01)
    assert eye == pytest.approx(2 * (0.1 - 0.01), rel=0.02)

    # with a coarse tap the residue counts against the eye
    coarse, *_ = codes.dfe_eye(time, pulse, amplitude=1.0, tap_lsb=0.03)
    assert coarse == pytest.approx(2 * (0.1 - 0.01 - 0.01), rel=0.05)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        codes.pulse_response(FREQ[:4], delayed(1, 0)[:4])
    with pytest.raises(ValueError):
        codes.pulse_response(FREQ + 1e6, delayed(1, 0))
    broken = delayed(1, 0)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        codes.pulse_response(FREQ, broken)
    with pytest.raises(ValueError):
        codes.dfe_eye(np.arange(10.0), np.ones(10), tap_lsb=0)


def test_worst_crosstalk_phase_finds_the_peak():
    # aggressor pulse peaking 1.2 ns after launch: its worst phase puts that peak on the victim sample
    time = np.arange(0, 6e-9, 0.5e-12)
    pulse = 0.01 * np.exp(-((time - 1.2e-9) / 10e-12) ** 2) - 0.004 * np.exp(-((time - 1.28e-9) / 10e-12) ** 2)
    sample = 2.0e-9 + 0.25 * 80e-12
    phase, peak = codes.worst_crosstalk_phase(time, pulse, sample, amplitude=1.0)
    # victim sampled at start + sample = 2.1 ns (+ k UI); the aggressor bit launched at 0.9 ns peaks there
    expected = ((80e-12 + sample - 1.2e-9) / 80e-12) % 1.0
    assert phase == pytest.approx(expected, abs=1 / 64)
    assert peak == pytest.approx(0.014, rel=0.05)

    # a pulse of the other sign gives the same phase and peak
    other, other_peak = codes.worst_crosstalk_phase(time, -pulse, sample, amplitude=1.0)
    assert other == pytest.approx(phase, abs=1e-9)
    assert other_peak == pytest.approx(peak, rel=1e-9)
