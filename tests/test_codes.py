# ------------------------------------------------------------------------------
# test_codes.py            gain headroom and model agreement figures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import codes  # noqa: E402

UI = 80e-12


def front_end(levels_db):
    """Receiver stand-in whose front end has the given gain in dB at its lowest frequency, with some phase."""
    frontend = {code: np.array([10 ** (level / 20) * np.exp(0.3j), 0.01]) for code, level in levels_db.items()}
    return SimpleNamespace(frontend=frontend)


def gaussian(time, peak, centre, width=12e-12):
    return peak * np.exp(-((time - centre) / width) ** 2)


# ------------------------------------------------------------------------------
# Gain headroom
# ------------------------------------------------------------------------------

def test_headroom_above_and_below_the_found_code():
    receiver = front_end({31: -2.0, 17: -14.0, 1: -30.0})
    above, below = codes.gain_headroom(receiver, 17)
    assert above == pytest.approx(12.0, abs=1e-9)
    assert below == pytest.approx(16.0, abs=1e-9)


def test_headroom_at_the_ends_of_the_range():
    receiver = front_end({31: -2.0, 1: -30.0})
    assert codes.gain_headroom(receiver, 31) == (pytest.approx(0.0, abs=1e-9), pytest.approx(28.0))
    assert codes.gain_headroom(receiver, 1) == (pytest.approx(28.0), pytest.approx(0.0, abs=1e-9))


def test_headroom_of_an_unmeasured_code_fails():
    with pytest.raises(ValueError, match="not measured"):
        codes.gain_headroom(front_end({31: -2.0, 1: -30.0}), 12)


# ------------------------------------------------------------------------------
# Pulse agreement
# ------------------------------------------------------------------------------

def test_pulse_error_is_the_largest_difference_over_the_transistor_peak():
    time = np.arange(0, 6e-9, 0.5e-12)
    transistor = gaussian(time, 0.1, 2.2e-9)
    model = transistor + gaussian(time, 0.004, 2.3e-9)
    assert codes.pulse_error_pct(time, model, time, transistor) == pytest.approx(4.0, rel=1e-3)


def test_pulse_error_is_scaled_by_the_transistor_not_the_model():
    time = np.arange(0, 6e-9, 0.5e-12)
    transistor = gaussian(time, 0.1, 2.2e-9)
    model = 1.1 * transistor
    assert codes.pulse_error_pct(time, model, time, transistor) == pytest.approx(10.0, rel=1e-6)
    assert codes.pulse_error_pct(time, transistor, time, model) == pytest.approx(100 / 11, rel=1e-6)


def test_pulse_error_reads_the_model_on_its_own_grid():
    time = np.arange(0, 6e-9, 1e-12)
    fine = np.arange(-1e-9, 8e-9, 0.25e-12)
    transistor = gaussian(time, 0.1, 2.2e-9)
    shifted = gaussian(fine, 0.1, 2.2e-9 + 2e-12)
    error = codes.pulse_error_pct(fine, shifted, time, transistor)
    expected = np.max(np.abs(gaussian(time, 0.1, 2.2e-9 + 2e-12) - transistor)) / 0.1 * 100
    assert error == pytest.approx(expected, rel=1e-3)
    assert 5 < error < 20


def test_pulse_error_outside_the_span_is_not_counted():
    time = np.arange(0, 6e-9, 0.5e-12)
    transistor = gaussian(time, 0.1, 2.2e-9)
    model = transistor + gaussian(time, 0.05, 2.2e-9 + 20 * UI)
    assert codes.pulse_error_pct(time, model, time, transistor) < 1e-3


def test_bad_pulses_fail():
    time = np.arange(0, 6e-9, 0.5e-12)
    transistor = gaussian(time, 0.1, 2.2e-9)
    with pytest.raises(ValueError, match="above zero"):
        codes.pulse_error_pct(time, transistor, time, -transistor)
    with pytest.raises(ValueError, match="covered"):
        codes.pulse_error_pct(time[:4000], transistor[:4000], time, transistor)
    broken = transistor.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        codes.pulse_error_pct(time, broken, time, transistor)
    with pytest.raises(ValueError, match="equal"):
        codes.pulse_error_pct(time, transistor[:-1], time, transistor)


# ------------------------------------------------------------------------------
# Eye agreement
# ------------------------------------------------------------------------------

def test_eye_error_is_relative_to_the_transistor_eye():
    assert codes.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert codes.eye_error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    assert codes.eye_error_pct(115.0, 100.0) == pytest.approx(15.0)


def test_closed_or_missing_eye_fails():
    with pytest.raises(ValueError, match="closed"):
        codes.eye_error_pct(10.0, -5.0)
    with pytest.raises(ValueError, match="closed"):
        codes.eye_error_pct(10.0, 0.0)
    with pytest.raises(ValueError, match="missing"):
        codes.eye_error_pct(None, 50.0)
    with pytest.raises(ValueError, match="not finite"):
        codes.eye_error_pct(50.0, float("inf"))
