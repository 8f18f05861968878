# ------------------------------------------------------------------------------
# receiver.py              receiver blocks measured for the link model
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

sys.path.insert(0, str(spice.ROOT))
from model.receiver import CTLE_CODES, VGA_CODES, Curve, MeasurementError, Receiver  # noqa: E402

# Gain codes that the decks measure. The bench interpolates the others in dB and
# phase, their noise in log power and their DC curves by shape. The logic's
# training starts at code 16, rises to 31 and settles, and visits codes 14 to 31
# at tt, ss and ff. A model 0.03 dB off at codes it visits moved the codes
# trained at ss from 20/9 to 22/8, so every code from 12 up is measured, and
# only codes below, where the gain is closest to linear in dB, are
# interpolated. Code 0 mutes the front end.
MEASURED_GAIN = (0, 1, 4, 8, *range(12, 32))

# One interpolated code runs at every run and must match its interpolation. It
# lies off the middle of its span, so reversed weights show as well as a slip of
# one code.
CHECK_GAIN = 9

# Differences allowed at CHECK_GAIN, each the largest over the grid. The tt, ss
# and ff runs gave at most 0.004 dB, 0.009 degrees, 0.001 %, 0.12 % and 0.03 %.
# A slip of one code moves the gain by 0.87 dB, and interpolating magnitude
# instead of dB by 0.14 dB.
#                    limit
CHECK_LIMITS = {
    "gain_db":       0.05,        # front end over pad voltage
    "phase_deg":     0.3,
    "zin_pct":       0.1,
    "noise_pct":     1.0,         # front-end output PSD
    "curve_pct":     0.5,         # of the DC curve's largest output
}

# Parts of the model decks, each run on one ngspice thread. The first chain part only finds the common
# modes and writes the levels that the stage parts include, so it is short and goes first. Every
# measured gain code and every CTLE code runs once, the check code in a part of its own, and the
# summer curves in the last stage part.
CHAIN_PARTS = ({"vga_codes": [],                         "ctle_codes": [],               "write_levels": 1},
               {"vga_codes": list(MEASURED_GAIN[:8]),    "ctle_codes": [],               "write_levels": 0},
               {"vga_codes": list(MEASURED_GAIN[8:16]),  "ctle_codes": [],               "write_levels": 0},
               {"vga_codes": list(MEASURED_GAIN[16:]),   "ctle_codes": [],               "write_levels": 0},
               {"vga_codes": [CHECK_GAIN],               "ctle_codes": [],               "write_levels": 0},
               {"vga_codes": [],                         "ctle_codes": list(range(16)),  "write_levels": 0})
STAGE_PARTS = ({"ctle_codes": list(range(0, 8)),   "summer_runs": 0},
               {"ctle_codes": list(range(8, 16)),  "summer_runs": 1})

# Parts at once for one bench. In CI about eight benches start together on the eight cores, so a larger
# pool only queues on the cores, while two let a bench take up the cores that the short benches free.
MODEL_WORKERS = 2

GRID_STEP   = 100e6                                 # Hz, same as the decks' ac lin
GRID        = np.arange(1, 501) * GRID_STEP         # 100 MHz to 50 GHz
NOISE_GRID  = np.linspace(GRID[0], GRID[-1], 50)    # same as the decks' noise lin
NOISE_LEAST = 16                                    # fewest spectrum points that build a density

# Inputs that each DC curve must span, V differential. The link model holds a
# curve's last value beyond its sweep, so a short sweep would clip the signal.
# The pads reach 0.379 V at tt and 0.416 V at ss, and the stage inputs 0.32 V
# at gain code 31 and 0.11 V at the lane's codes. Each reach is 15 to 20 % above.
PAD_REACH   = 0.48
STAGE_REACH = 0.38

# ------------------------------------------------------------------------------
# Figure ranges
# ------------------------------------------------------------------------------
# Each figure from the blocks bench must fall in its window. The windows are
# wide for the design but a factor of 1000 (V for mV, s for ps) lands outside.
#                       low       high
RANGES = {
    "tap_lsb_mv":          (0.2,     20.0),      # magnitude
    "tap_code32_sign0_mv": (-700.0,  700.0),
    "tap_settle_ps":       (0.5,     80.0),
    "clk_to_q_ps":         (5.0,     200.0),
    "clk_to_sample_ps":    (1.0,     150.0),
    "trim_zero_mv":        (-50.0,   50.0),
    "trim_lsb_mv":         (0.2,     20.0),      # magnitude
    "trim_range_pos_mv":   (10.0,    700.0),     # magnitude, threshold at code +63
    "trim_range_neg_mv":   (10.0,    700.0),     # magnitude, threshold at code -64
    "kick_depth":          (0.0,     0.4),       # fraction of the summer output
    "kick_onset_ps":       (0.0,     60.0),      # from the source clock edge
    "kick_peak_ps":        (0.0,     80.0),
    "kick_end_ps":         (0.0,     120.0),
}
SIGNED = {"tap_lsb_mv", "trim_lsb_mv", "trim_range_pos_mv", "trim_range_neg_mv"}
STATED = {
    "slicer_noise":        (1e-5,    0.02),      # V rms
    "tx_rj":               (1e-14,   1e-11),     # s rms
    "clk_rj":              (1e-14,   1e-11),     # s rms
}


def figure(figures, name):
    """One blocks figure, checked against its window."""
    if name not in figures:
        raise MeasurementError(f"figure {name} is missing from the block decks")
    value = figures[name]
    if value is None or isinstance(value, bool):
        raise MeasurementError(f"figure {name} is {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"figure {name} is not a number: {value!r}") from error
    low, high = RANGES[name]
    size = abs(value) if name in SIGNED else value
    if not (math.isfinite(value) and low <= size <= high):
        raise MeasurementError(f"figure {name} = {value:g} lies outside {low:g} to {high:g}")
    return value


# ------------------------------------------------------------------------------
# Figures of the block decks
# ------------------------------------------------------------------------------

def tap_figures(figures):
    """(tap_lsb in V, tap_sign_factor) from the summer deck.

    tap_lsb_mv, taken at tap_sign = 1, and tap_code32_sign0_mv, at tap_sign = 0 and code 32, are each half the
    summer output's fall when the other phase decides a one. They must have opposite signs and sizes about 32
    to 1. tap_sign_factor is the sign of what a one adds at tap_sign = 1.
    """
    lsb = figure(figures, "tap_lsb_mv")
    sign0 = figure(figures, "tap_code32_sign0_mv")
    if lsb * sign0 >= 0:
        raise MeasurementError(f"tap_lsb_mv = {lsb:g} and tap_code32_sign0_mv = {sign0:g} have the same sign, "
                               "so tap_sign does not reverse the tap")
    ratio = abs(sign0) / (32 * abs(lsb))
    if not 0.8 <= ratio <= 1.25:
        raise MeasurementError(f"tap_code32_sign0_mv = {sign0:g} is {ratio:.3g} x 32 tap_lsb_mv, not about 1")
    return abs(lsb) * 1e-3, -1 if lsb > 0 else 1


def timing_figures(figures):
    """(clk_to_sample, tap_delay, tap_tau) in seconds.

    tap_delay runs from the sampling instant to the data latch's output crossing mid-supply: clock-to-q of
    slicer and latch less clock-to-sample, both from the same clock source edge. tap_tau is the time
    constant of a single pole that reaches 90 % in the summer's measured settling time.
    """
    clk_to_q = figure(figures, "clk_to_q_ps")
    clk_to_sample = figure(figures, "clk_to_sample_ps")
    settle = figure(figures, "tap_settle_ps")
    if clk_to_q <= clk_to_sample:
        raise MeasurementError(f"clk_to_q_ps = {clk_to_q:g} is not later than clk_to_sample_ps = {clk_to_sample:g}")
    return clk_to_sample * 1e-12, (clk_to_q - clk_to_sample) * 1e-12, settle * 1e-12 / math.log(10)


def dfe_loop_ps(figures):
    """Time from the sampling instant to the other phase's tap settled to 90 %, in ps: slicer decision, SR
    latch and wire (clk_to_q_ps less clk_to_sample_ps, from one clock edge) and the summer's tap settling."""
    _, tap_delay, tap_tau = timing_figures(figures)
    return (tap_delay + tap_tau * math.log(10)) * 1e12


def kick_figures(figures):
    """(kick_depth, kick_onset, kick_peak, kick_tau): the slicers' kickback on the summer output, its times
    in seconds from the sampling instant. The summer deck times the dip from the source clock edge, as the
    clock-to-sample deck times the sampling instant, and gives its end where 37 % of the dip is left."""
    depth = figure(figures, "kick_depth")
    onset, peak, end = (figure(figures, f"kick_{name}_ps") for name in ("onset", "peak", "end"))
    if not onset < peak < end:
        raise MeasurementError(f"kickback times out of order: onset {onset:g}, peak {peak:g}, end {end:g} ps")
    clk_to_sample = figure(figures, "clk_to_sample_ps")
    return depth, (onset - clk_to_sample) * 1e-12, (peak - clk_to_sample) * 1e-12, (end - peak) * 1e-12


TRIM_NAMES = ("trim_zero", "trim_lsb", "trim_range_pos", "trim_range_neg")


def at_summer_common_mode(figures):
    """The slicer's trim figures at the summer's measured output common mode, interpolated between the two
    input common modes at which the slicer deck characterised them. Figures from a deck that gave one
    common mode only are returned as they are."""
    ends = [f"{name}_cm_{end}_mv" for name in TRIM_NAMES for end in ("low", "high")] + ["trim_cm_low_v",
                                                                                         "trim_cm_high_v"]
    missing = [name for name in ends if name not in figures]
    if len(missing) == len(ends):
        return figures
    if missing:
        raise MeasurementError(f"slicer figures {', '.join(missing)} are missing while others of their set are given")
    values = {}
    for name in ends + ["summer_out_cm_v"]:
        value = figures.get(name)
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value!r}")
        values[name] = float(value)
    low, high = values["trim_cm_low_v"], values["trim_cm_high_v"]
    if not 0 < low < high < 1:
        raise MeasurementError(f"slicer common modes {low:g} and {high:g} V are not two rising levels inside the supply")
    weight = min(1.0, max(0.0, (values["summer_out_cm_v"] - low) / (high - low)))
    found = dict(figures)
    for name in TRIM_NAMES:
        below, above = values[f"{name}_cm_low_mv"], values[f"{name}_cm_high_mv"]
        found[f"{name}_mv"] = below + weight * (above - below)
    return found


def trim_figures(figures):
    """(slicer_zero, slicer_lsb, slicer_range) in volts from the slicer deck's threshold search, at the
    summer's output common mode where the deck gives two.

    slicer_lsb keeps its measured sign, positive when a higher code raises the threshold, so that a
    trim acting the wrong way reaches the model and the logic; slicer_range is (lowest, highest).
    """
    figures = at_summer_common_mode(figures)
    zero = figure(figures, "trim_zero_mv")
    lsb = figure(figures, "trim_lsb_mv")
    top = figure(figures, "trim_range_pos_mv")
    bottom = figure(figures, "trim_range_neg_mv")
    if top * bottom >= 0:
        raise MeasurementError(f"trim_range_pos_mv = {top:g} and trim_range_neg_mv = {bottom:g} lie on one side of zero")
    if lsb * (top - bottom) <= 0:
        raise MeasurementError(f"trim_lsb_mv = {lsb:g} runs against the range {bottom:g} to {top:g} mV")
    steps = (top - bottom) / lsb
    if not 90 <= steps <= 180:
        raise MeasurementError(f"trim range {bottom:g} to {top:g} mV is {steps:.3g} steps of {lsb:g} mV, not about 127")
    low, high = sorted((bottom, top))
    return zero * 1e-3, lsb * 1e-3, (low * 1e-3, high * 1e-3)


def stated_figures(params):
    """(slicer_noise, tx_rj, clk_rj) of the corner, in V rms and s rms."""
    found = []
    for name, (low, high) in STATED.items():
        value = params.get(name)
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"corner parameter {name} is {value!r}")
        if not (math.isfinite(value) and low <= value <= high):
            raise MeasurementError(f"corner parameter {name} = {value:g} lies outside {low:g} to {high:g}")
        found.append(float(value))
    return tuple(found)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def variable_types(path):
    """Name and type of every vector in a raw file's header."""
    data = Path(path).read_bytes()
    ends = [at for at in (data.find(b"Binary:\n"), data.find(b"Values:\n")) if at >= 0]
    head = data[:min(ends)].decode("ascii", "replace") if ends else ""
    if "Variables:\n" not in head:
        raise MeasurementError(f"{path}: no variable list")
    types = {}
    for line in head.split("Variables:\n", 1)[1].strip().split("\n"):
        words = line.split()
        if len(words) >= 3:
            types[words[1].lower()] = words[2].lower()
    return types


def read_vectors(path, names, scale):
    """Named vectors of one raw file, with its scale vector checked by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        vectors = spice.read_raw(path)
    except (spice.SimulationError, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if next(iter(vectors)) != scale:
        raise MeasurementError(f"{path}: first vector is {next(iter(vectors))}, not {scale}")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return {name: vectors[name] for name in (scale, *names)}


def on_grid(path, vectors, grid):
    freq = vectors["frequency"].real
    if freq.size != grid.size or not np.allclose(freq, grid, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: frequencies are not the {grid.size}-point grid from "
                               f"{grid[0]:g} to {grid[-1]:g} Hz")


def read_frontend_ac(path, grid=GRID):
    """(zin, frontend): pad voltage over pad current, front-end output over pad voltage."""
    vectors = read_vectors(path, ("pad", "ipad", "fe"), "frequency")
    on_grid(path, vectors, grid)
    pad, current, output = vectors["pad"], vectors["ipad"], vectors["fe"]
    if np.any(pad == 0) or np.any(current == 0):
        raise MeasurementError(f"{path}: the pad voltage or current is zero")
    return pad / current, output / pad


def read_stage_ac(path, grid=GRID):
    """(ctle1, ctle2, summer), each block's output over its input."""
    vectors = read_vectors(path, ("fe", "c1", "c2", "sum"), "frequency")
    on_grid(path, vectors, grid)
    front, first, second, summer = (vectors[name] for name in ("fe", "c1", "c2", "sum"))
    if np.any(front == 0) or np.any(first == 0) or np.any(second == 0):
        raise MeasurementError(f"{path}: a stage input is zero")
    return first / front, second / first, summer / second


def onto_grid(freq, density, grid=GRID):
    """A one-sided density sampled at freq, interpolated linearly onto grid.

    The measured spectra are flat at low frequency and fall smoothly above a few GHz, so straight lines
    between 50 points stay within 0.3 % of the 500-point spectrum and within 0.02 % of its integral.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density)
    if freq.ndim != 1 or freq.size < NOISE_LEAST or density.shape != freq.shape:
        raise MeasurementError(f"a noise spectrum of {freq.size} points is too short to interpolate; "
                               f"{NOISE_LEAST} or more are needed")
    if np.iscomplexobj(density) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise density is complex, negative or not finite")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("noise frequencies must rise strictly")
    if freq[0] > grid[0] * (1 + 1e-9) or freq[-1] < grid[-1] * (1 - 1e-9):
        raise MeasurementError(f"noise spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not span the grid "
                               f"from {grid[0]:g} to {grid[-1]:g} Hz")
    return np.interp(grid, freq, density)


def read_noise(path, grid=GRID, spectrum=NOISE_GRID):
    """One-sided output PSD in V^2/Hz on grid from an ngspice noise spectrum in V/sqrt(Hz) on spectrum."""
    vectors = read_vectors(path, ("onoise_spectrum",), "frequency")
    kind = variable_types(path).get("onoise_spectrum")
    if kind != "voltage-density":
        raise MeasurementError(f"{path}: onoise_spectrum is {kind}, not voltage-density (V/sqrt(Hz))")
    on_grid(path, vectors, spectrum)
    density = vectors["onoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasurementError(f"{path}: noise density is complex or negative")
    try:
        return onto_grid(vectors["frequency"].real, density ** 2, grid)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error


def read_curves(path, pairs, reach=0.0):
    """Curve of each (input, output) pair of a DC sweep, whose input must span -reach to reach."""
    names = [name for pair in pairs for name in pair]
    vectors = read_vectors(path, names, "v(v-sweep)")
    curves = []
    for vin, vout in pairs:
        try:
            curves.append(Curve(vectors[vin].real, vectors[vout].real))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {vin}, {vout}: {error}") from error
        low, high = curves[-1].vin[0], curves[-1].vin[-1]
        if low > -reach or high < reach:
            raise MeasurementError(f"{path}: {vin} spans {low:.3g} to {high:.3g} V, short of the "
                                   f"{reach:g} V either side that the link model reaches")
    return curves


# ------------------------------------------------------------------------------
# Gain codes between measured ones
# ------------------------------------------------------------------------------

def small_signal(curve):
    """Slope of a DC curve at zero from a cubic through the seven points nearest zero."""
    near = np.sort(np.argsort(np.abs(curve.vin))[:7])
    slope = float(np.polynomial.Polynomial.fit(curve.vin[near], curve.vout[near], 3).deriv()(0.0))
    if not math.isfinite(slope) or slope == 0:
        raise MeasurementError(f"a DC curve has slope {slope} at zero")
    return slope


def neighbours(code, measured=MEASURED_GAIN):
    """(lower, upper, weight): the measured codes either side of code, and code's place between them."""
    lower = max((known for known in measured if known <= code), default=None)
    upper = min((known for known in measured if known >= code), default=None)
    if lower is None or upper is None:
        raise MeasurementError(f"gain code {code} lies outside the measured codes {sorted(measured)}")
    if lower == upper:
        return lower, upper, 0.0
    return lower, upper, (code - lower) / (upper - lower)


def geometric(lower, upper, weight):
    """lower (upper / lower)^weight, point by point: dB and phase move linearly for a complex transfer, and
    log power for a density."""
    lower, upper = np.asarray(lower), np.asarray(upper)
    if np.any(lower == 0) or np.any(upper == 0):
        raise MeasurementError("a gain code's transfer or density is zero, so it cannot be interpolated")
    ratio = upper / lower
    if not np.iscomplexobj(ratio) and np.any(ratio < 0):
        raise MeasurementError("a density changes sign between gain codes")
    return lower * np.power(ratio, weight)


def curve_between(lower, upper, weight):
    """DC curve between two measured ones: their shapes, each over its own slope, blended linearly on the
    lower curve's inputs, then scaled by the slope interpolated in dB."""
    low, high = small_signal(lower), small_signal(upper)
    if low * high < 0:
        raise MeasurementError("DC curves of neighbouring gain codes have slopes of opposite sign")
    shape = (1 - weight) * lower.vout / low + weight * np.interp(lower.vin, upper.vin, upper.vout) / high
    return Curve(lower.vin, low * (high / low) ** weight * shape)


def gain_tables(measured):
    """(zin, frontend, noise, curve) of every gain code from those of the measured codes, each a dict by
    code in the same order."""
    found = {}
    for code in VGA_CODES:
        lower, upper, weight = neighbours(code, measured)
        if weight == 0:
            found[code] = measured[lower]
            continue
        below, above = measured[lower], measured[upper]
        found[code] = (geometric(below[0], above[0], weight), geometric(below[1], above[1], weight),
                       geometric(below[2], above[2], weight), curve_between(below[3], above[3], weight))
    return found


def interpolation_errors(found, wanted):
    """Differences of an interpolated gain code's (zin, frontend, noise, curve) from its own measurement."""
    zin, frontend, noise, curve = found
    zin_wanted, frontend_wanted, noise_wanted, curve_wanted = wanted
    ratio = frontend / frontend_wanted
    output = np.interp(curve_wanted.vin, curve.vin, curve.vout)
    return {"gain_db":   float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            "phase_deg": float(np.max(np.abs(np.degrees(np.angle(ratio))))),
            "zin_pct":   float(np.max(np.abs(zin / zin_wanted - 1))) * 100,
            "noise_pct": float(np.max(np.abs(noise / noise_wanted - 1))) * 100,
            "curve_pct": float(np.max(np.abs(output - curve_wanted.vout)) / np.max(np.abs(curve_wanted.vout))) * 100}


def check_interpolation(tables, wanted, code=CHECK_GAIN):
    """Differences at code from its measurement wanted; raises beyond CHECK_LIMITS."""
    errors = interpolation_errors(tables[code], wanted)
    over = [f"{name} = {value:.3g} (limit {CHECK_LIMITS[name]:g})" for name, value in errors.items()
            if not value <= CHECK_LIMITS[name]]
    if over:
        raise MeasurementError(f"gain code {code} differs from its interpolation: {', '.join(over)}")
    return errors


def read_gain_code(folder, code, grid=GRID, noise_grid=NOISE_GRID):
    """(zin, frontend, noise, curve) of one measured gain code."""
    zin, frontend = read_frontend_ac(folder / f"model_ac_vga{code}.raw", grid)
    noise = read_noise(folder / f"model_noise_frontend{code}.raw", grid, noise_grid)
    curve, = read_curves(folder / f"model_dc_frontend{code}.raw", [("vin", "vout")], PAD_REACH)
    return zin, frontend, noise, curve


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def build_receiver(corner, folder, figures, params, grid=GRID, noise_grid=NOISE_GRID):
    """Receiver from the model decks' files in folder, the blocks figures and the corner's parameters.

    Transfers are read on grid and noise spectra on noise_grid, then interpolated onto grid. Gain codes
    between the measured ones are interpolated, and CHECK_GAIN must match its own measurement."""
    folder = Path(folder)
    tables = gain_tables({code: read_gain_code(folder, code, grid, noise_grid) for code in MEASURED_GAIN})
    check_interpolation(tables, read_gain_code(folder, CHECK_GAIN, grid, noise_grid))
    zin, frontend, noise_frontend, curve_frontend = ({code: tables[code][index] for code in VGA_CODES}
                                                     for index in range(4))

    ctle1, ctle2, noise_ctle1, noise_ctle2 = {}, {}, {}, {}
    summers = []
    for code in CTLE_CODES:
        ctle1[code], ctle2[code], summer = read_stage_ac(folder / f"model_ac_ctle{code}.raw", grid)
        summers.append(summer)
        noise_ctle1[code] = read_noise(folder / f"model_noise_ctle1_{code}.raw", grid, noise_grid)
        noise_ctle2[code] = read_noise(folder / f"model_noise_ctle2_{code}.raw", grid, noise_grid)

    curve_ctle1, curve_ctle2, curve_summer = read_curves(
        folder / "model_dc_stages.raw",
        [("ctle1_in", "ctle1_out"), ("ctle2_in", "ctle2_out"), ("summer_in", "summer_out")], STAGE_REACH)
    tap_lsb, tap_sign_factor = tap_figures(figures)
    clk_to_sample, tap_delay, tap_tau = timing_figures(figures)
    slicer_zero, slicer_lsb, slicer_range = trim_figures(figures)
    kick_depth, kick_onset, kick_peak, kick_tau = kick_figures(figures)
    slicer_noise, tx_rj, clk_rj = stated_figures(params)

    # v(sum)/v(c2) does not depend on the CTLE code, so the last run's serves
    return Receiver(
        corner=corner, freq=grid,
        zin=zin, frontend=frontend, ctle1=ctle1, ctle2=ctle2, summer=summers[-1],
        noise_frontend=noise_frontend, noise_ctle1=noise_ctle1, noise_ctle2=noise_ctle2,
        noise_summer=read_noise(folder / "model_noise_summer.raw", grid, noise_grid),
        curve_frontend=curve_frontend, curve_ctle1=curve_ctle1, curve_ctle2=curve_ctle2, curve_summer=curve_summer,
        tap_lsb=tap_lsb, tap_sign_factor=tap_sign_factor, tap_delay=tap_delay, tap_tau=tap_tau,
        slicer_zero=slicer_zero, slicer_lsb=slicer_lsb, slicer_range=slicer_range,
        clk_to_sample=clk_to_sample, slicer_noise=slicer_noise, tx_rj=tx_rj, clk_rj=clk_rj,
        kick_depth=kick_depth, kick_onset=kick_onset, kick_peak=kick_peak, kick_tau=kick_tau)


def part_outputs(deck, variables):
    """Files one part of a model deck writes, by the names build_receiver reads."""
    if deck == "model_chain":
        names = [f"model_{kind}{code}.raw" for code in variables["vga_codes"]
                 for kind in ("ac_vga", "noise_frontend", "dc_frontend")]
        names += [f"model_ac_ctle{code}.raw" for code in variables["ctle_codes"]]
        names += ["model_levels.spice"] if variables["write_levels"] == 1 else []
    elif deck == "model_stages":
        names = [f"model_noise_{stage}_{code}.raw" for code in variables["ctle_codes"] for stage in ("ctle1", "ctle2")]
        names += ["model_noise_summer.raw", "model_dc_stages.raw"] if variables["summer_runs"] == 1 else []
    else:
        raise MeasurementError(f"no model deck {deck}")
    return names


def model_workers():
    """Parts run at once: MODEL_WORKERS, or WICKFIN_MODEL_WORKERS on a machine shared with other work."""
    given = os.environ.get("WICKFIN_MODEL_WORKERS", str(MODEL_WORKERS))
    if not given.isdigit() or int(given) < 1:
        raise MeasurementError(f"WICKFIN_MODEL_WORKERS={given} is not a positive count")
    return int(given)


def run_model_decks(corner, folder, changes=None):
    """Run the model decks in folder at corner; build_receiver reads what they write."""
    stated_figures(spice.corner_params(corner, changes))
    folder = spice.prepare(Path(folder), corner, changes)

    # stale files of an earlier run would pass for this one's
    for stale in [*folder.glob("model_*.raw"), folder / "model_levels.spice"]:
        stale.unlink(missing_ok=True)

    # The stage parts include the levels that the first chain part writes.
    with ThreadPoolExecutor(max_workers=model_workers()) as pool:
        levels = pool.submit(run_model_part, folder, "model_chain", 0, CHAIN_PARTS[0])
        jobs = [pool.submit(run_model_part, folder, "model_chain", index, variables)
                for index, variables in enumerate(CHAIN_PARTS) if index > 0]
        levels.result()
        jobs += [pool.submit(run_model_part, folder, "model_stages", index, variables)
                 for index, variables in enumerate(STAGE_PARTS)]
        for job in jobs:
            job.result()
    return folder


def run_model_part(folder, deck, index, variables):
    """One part of a model deck, with its share of the codes, in the shared folder."""
    name = f"{deck}_{index}"
    text = spice.set_variables((spice.ROOT / "benches" / f"{deck}.sp").read_text(), variables)
    log = spice.run(text, folder, name, outputs=part_outputs(deck, variables))
    solvers = set(re.findall(r"Using (\S+)", log))
    if solvers != {"SPARSE"}:
        raise MeasurementError(f"{name} ran on {', '.join(sorted(solvers)) or 'no solver it named'}, "
                               "not Sparse alone, so its noise cannot be trusted")
    return log


def measure_receiver(corner, folder, changes=None, figures=None):
    """Run the model decks in folder and return the Receiver at corner.

    figures are the blocks figures of the same run: the summer, slicer and clock-to-sample decks'.
    """
    figures = figures or {}
    for check in (tap_figures, timing_figures, trim_figures, kick_figures):
        check(figures)
    folder = run_model_decks(corner, folder, changes)
    return build_receiver(corner, folder, figures, spice.corner_params(corner, changes))
