# ------------------------------------------------------------------------------
# receiver.py              measured receiver blocks at one corner
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

VGA_CODES  = range(32)
CTLE_CODES = range(16)


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _finite(name, value):
    if value is None or isinstance(value, bool):
        raise MeasurementError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, not {number}")
    return number


def _array(name, value, size, kind=float):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(value, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size != size:
        raise MeasurementError(f"{name} has shape {array.shape}, not ({size},)")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return array


def _table(name, value, keys, size, kind):
    if not isinstance(value, dict):
        raise MeasurementError(f"{name} must map codes to arrays")
    missing = [key for key in keys if key not in value]
    if missing:
        raise MeasurementError(f"{name} lacks codes {missing}")
    return {key: _array(f"{name}[{key}]", value[key], size, kind) for key in keys}


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    """Differential output against differential input from a DC sweep, both in volts."""
    vin:  np.ndarray
    vout: np.ndarray

    def __post_init__(self):
        vin = np.asarray(self.vin, dtype=float) if self.vin is not None else None
        if vin is None or vin.ndim != 1 or vin.size < 5:
            raise MeasurementError("a curve needs five or more input points")
        vout = _array("curve output", self.vout, vin.size)
        vin = _array("curve input", vin, vin.size)
        if np.any(np.diff(vin) <= 0):
            raise MeasurementError("curve input must rise strictly")
        if not vin[0] < 0 < vin[-1]:
            raise MeasurementError("curve input must span zero")
        object.__setattr__(self, "vin", vin)
        object.__setattr__(self, "vout", vout)


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Receiver:
    """Every block of the slice as measured on transistors at one corner.

    Transfers are complex, differential, on the grid freq (Hz, rising, first point above 0), each block
    loaded by its next stage:
      zin[vga]       impedance into the pads, pads, wire and front end included, ohm
      frontend[vga]  front-end output over pad voltage
      ctle1[ctle]    CTLE1 output over front-end output
      ctle2[ctle]    CTLE2 output over CTLE1 output
      summer         summer output over CTLE2 output, slicers as load, tap at code 0
    Noise is one-sided output PSD in V^2/Hz on the same grid, each block's own, input held quiet:
      noise_frontend[vga] includes the 50 ohm per leg of the source, noise_ctle1[ctle], noise_ctle2[ctle],
      noise_summer.
    Curves are DC transfers: curve_frontend[vga], curve_ctle1, curve_ctle2, curve_summer.
    The tap adds tap_sign_factor x tap_lsb x code x d at the summer output, where d = +1 for a one decided
    by the other phase, tap_sign_factor = -1 at tap_sign = 1 and +1 at tap_sign = 0; it moves tap_delay
    after that phase's sampling instant and settles with time constant tap_tau.
    A slicer trim code c moves its threshold to slicer_zero + c x slicer_lsb, clipped to slicer_range.
    clk_to_sample is the delay from a clock edge at its source to the instant the slicer samples.
    When its slicers clock, a summer's output dips by kick_depth of its level: the dip starts kick_onset
    from the sampling instant, is deepest at kick_peak and then recovers with time constant kick_tau.
    """
    corner:           str
    freq:             np.ndarray
    zin:              dict
    frontend:         dict
    ctle1:            dict
    ctle2:            dict
    summer:           np.ndarray
    noise_frontend:   dict
    noise_ctle1:      dict
    noise_ctle2:      dict
    noise_summer:     np.ndarray
    curve_frontend:   dict
    curve_ctle1:      Curve
    curve_ctle2:      Curve
    curve_summer:     Curve
    tap_lsb:          float
    tap_sign_factor:  int
    tap_delay:        float
    tap_tau:          float
    slicer_zero:      float
    slicer_lsb:       float
    slicer_range:     tuple
    clk_to_sample:    float
    slicer_noise:     float
    tx_rj:            float
    clk_rj:           float
    kick_depth:       float = 0.0
    kick_onset:       float = 0.0
    kick_peak:        float = 1e-12
    kick_tau:         float = 1e-12

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float) if self.freq is not None else None
        if freq is None or freq.ndim != 1 or freq.size < 16:
            raise MeasurementError("freq needs sixteen or more points")
        freq = _array("freq", freq, freq.size)
        if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
            raise MeasurementError("freq must be positive and rise strictly")
        size = freq.size
        fixed = {
            "freq":           freq,
            "zin":            _table("zin", self.zin, VGA_CODES, size, complex),
            "frontend":       _table("frontend", self.frontend, VGA_CODES, size, complex),
            "ctle1":          _table("ctle1", self.ctle1, CTLE_CODES, size, complex),
            "ctle2":          _table("ctle2", self.ctle2, CTLE_CODES, size, complex),
            "summer":         _array("summer", self.summer, size, complex),
            "noise_frontend": _table("noise_frontend", self.noise_frontend, VGA_CODES, size, float),
            "noise_ctle1":    _table("noise_ctle1", self.noise_ctle1, CTLE_CODES, size, float),
            "noise_ctle2":    _table("noise_ctle2", self.noise_ctle2, CTLE_CODES, size, float),
            "noise_summer":   _array("noise_summer", self.noise_summer, size, float),
            "tap_lsb":        _positive("tap_lsb", self.tap_lsb),
            "tap_delay":      _positive("tap_delay", self.tap_delay),
            "tap_tau":        _positive("tap_tau", self.tap_tau),
            "slicer_zero":    _finite("slicer_zero", self.slicer_zero),
            "slicer_lsb":     _finite("slicer_lsb", self.slicer_lsb),
            "clk_to_sample":  _positive("clk_to_sample", self.clk_to_sample),
            "slicer_noise":   _positive("slicer_noise", self.slicer_noise),
            "tx_rj":          _positive("tx_rj", self.tx_rj),
            "clk_rj":         _positive("clk_rj", self.clk_rj),
            "kick_depth":     _finite("kick_depth", self.kick_depth),
            "kick_onset":     _finite("kick_onset", self.kick_onset),
            "kick_peak":      _finite("kick_peak", self.kick_peak),
            "kick_tau":       _positive("kick_tau", self.kick_tau),
        }
        if not 0 <= fixed["kick_depth"] < 0.5:
            raise MeasurementError(f"kick_depth must lie in [0, 0.5), not {fixed['kick_depth']:g}")
        if not fixed["kick_onset"] < fixed["kick_peak"]:
            raise MeasurementError("kick_onset must come before kick_peak")
        for name in ("noise_frontend", "noise_ctle1", "noise_ctle2"):
            if any(np.any(psd < 0) for psd in fixed[name].values()):
                raise MeasurementError(f"{name} holds a negative density")
        if np.any(fixed["noise_summer"] < 0):
            raise MeasurementError("noise_summer holds a negative density")
        if fixed["slicer_lsb"] == 0:
            raise MeasurementError("slicer_lsb is zero")
        if self.tap_sign_factor not in (-1, 1):
            raise MeasurementError(f"tap_sign_factor must be -1 or +1, not {self.tap_sign_factor!r}")
        if not isinstance(self.curve_frontend, dict) or any(
                not isinstance(self.curve_frontend.get(code), Curve) for code in VGA_CODES):
            raise MeasurementError("curve_frontend must hold a Curve for every gain code")
        for name in ("curve_ctle1", "curve_ctle2", "curve_summer"):
            if not isinstance(getattr(self, name), Curve):
                raise MeasurementError(f"{name} must be a Curve")
        if self.slicer_range is None or len(self.slicer_range) != 2:
            raise MeasurementError(f"slicer_range must be (low, high), not {self.slicer_range!r}")
        low, high = (_finite("slicer_range", value) for value in self.slicer_range)
        if not low < high:
            raise MeasurementError(f"slicer_range must rise, not {self.slicer_range!r}")
        fixed["slicer_range"] = (low, high)
        for name, value in fixed.items():
            object.__setattr__(self, name, value)
