# ------------------------------------------------------------------------------
# test_receiver_meas.py    receiver measurement files and figures
# ------------------------------------------------------------------------------
import math
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model.receiver import CTLE_CODES, VGA_CODES, Curve, MeasurementError  # noqa: E402
from wickfin import receiver, spice  # noqa: E402

GRID = np.arange(1, 17) * 1e9

# Figures of the tt blocks run, in the decks' own units
FIGURES = {
    "tap_lsb_mv":          1.99223,
    "tap_code32_sign0_mv": -65.6124,
    "tap_settle_ps":       7.1589,
    "clk_to_q_ps":         39.608,
    "clk_to_sample_ps":    18.9185,
    "trim_zero_mv":        -0.146484,
    "trim_lsb_mv":         2.0813,
    "trim_range_pos_mv":   141.162,
    "trim_range_neg_mv":   -143.311,
    "kick_depth":          0.0906,
    "kick_onset_ps":       14.70,
    "kick_peak_ps":        17.63,
    "kick_end_ps":         27.25,
}


def write_raw(path, vectors, kinds=None, plot="AC Analysis"):
    """Binary ngspice raw file of the given vectors, the first being the scale."""
    names = list(vectors)
    complex_ = any(np.iscomplexobj(value) for value in vectors.values())
    points = len(vectors[names[0]])
    kinds = kinds or {}
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", f"Flags: {'complex' if complex_ else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    table = np.ascontiguousarray(np.array([np.asarray(vectors[name], dtype=complex if complex_ else float)
                                           for name in names]).T)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def frontend_file(path, zin, gain, grid=GRID):
    pad = 0.5 - 0.1j * grid / grid[-1]
    write_raw(path, {"frequency": grid.astype(complex), "pad": pad, "ipad": pad / zin, "fe": pad * gain})


def stage_file(path, first, second, summer, grid=GRID):
    front = 0.3 + 0.05j * grid / grid[-1]
    write_raw(path, {"frequency": grid.astype(complex), "fe": front, "c1": front * first,
                     "c2": front * first * second, "sum": front * first * second * summer})


def noise_file(path, density, grid=GRID, kind="voltage-density"):
    write_raw(path, {"frequency": grid, "onoise_spectrum": density * np.ones(grid.size)},
              {"frequency": "frequency", "onoise_spectrum": kind}, "Noise Spectral Density Curves")


def curve_file(path, pairs):
    sweep = np.linspace(-0.5, 0.5, 11)
    vectors = {"v(v-sweep)": sweep}
    for name, gain in pairs.items():
        vectors[f"{name}_in"] = sweep
        vectors[f"{name}_out"] = np.tanh(gain * sweep)
    write_raw(path, vectors, plot="DC transfer characteristic")


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def test_frontend_file_gives_impedance_and_gain(tmp_path):
    frontend_file(tmp_path / "ac.raw", 98 - 12j, 0.76 - 0.2j)
    zin, gain = receiver.read_frontend_ac(tmp_path / "ac.raw", GRID)
    assert zin == pytest.approx(np.full(GRID.size, 98 - 12j), rel=1e-12)
    assert gain == pytest.approx(np.full(GRID.size, 0.76 - 0.2j), rel=1e-12)


def test_stage_file_gives_each_block_over_its_input(tmp_path):
    stage_file(tmp_path / "ac.raw", 0.8 + 0.1j, 1.3 - 0.4j, 1.05)
    first, second, summer = receiver.read_stage_ac(tmp_path / "ac.raw", GRID)
    assert first == pytest.approx(np.full(GRID.size, 0.8 + 0.1j), rel=1e-12)
    assert second == pytest.approx(np.full(GRID.size, 1.3 - 0.4j), rel=1e-12)
    assert summer == pytest.approx(np.full(GRID.size, 1.05), rel=1e-12)


def test_noise_file_is_squared_to_a_power_density(tmp_path):
    noise_file(tmp_path / "noise.raw", 3e-9)
    found = receiver.read_noise(tmp_path / "noise.raw", GRID, GRID)
    assert found == pytest.approx(np.full(GRID.size, 9e-18), rel=1e-12)


def test_noise_already_squared_fails(tmp_path):
    noise_file(tmp_path / "noise.raw", 9e-18, kind="sqr-voltage-density")
    with pytest.raises(MeasurementError, match="voltage-density"):
        receiver.read_noise(tmp_path / "noise.raw", GRID, GRID)


def bending_psd(freq):
    """A front-end-like output density in V^2/Hz: flat, then two poles and a floor, with a peak near 15 GHz."""
    return (2e-17 / (1 + (freq / 12e9) ** 2) / (1 + (freq / 40e9) ** 2)
            + 4e-18 * (freq / 15e9) ** 2 / (1 + (freq / 15e9) ** 4) + 5e-19)


def test_known_spectrum_comes_back_from_the_noise_grid(tmp_path):
    # 50 points in V/sqrt(Hz) as the decks write them, read back on the 500-point grid
    noise_file(tmp_path / "noise.raw", np.sqrt(bending_psd(receiver.NOISE_GRID)), grid=receiver.NOISE_GRID)
    found = receiver.read_noise(tmp_path / "noise.raw")
    wanted = bending_psd(receiver.GRID)
    assert np.max(np.abs(found / wanted - 1)) < 3e-3
    assert np.trapezoid(found, receiver.GRID) == pytest.approx(np.trapezoid(wanted, receiver.GRID), rel=2e-4)

    # grid points are kept exactly
    at = np.isin(receiver.GRID, receiver.NOISE_GRID)
    assert found[at] == pytest.approx(wanted[at], rel=1e-12)


def test_interpolation_keeps_a_slope_and_its_sign():
    spectrum = np.linspace(1e9, 50e9, 20)
    rising = receiver.onto_grid(spectrum, 1e-18 * spectrum / 1e9, receiver.GRID[9:])
    assert rising == pytest.approx(1e-18 * receiver.GRID[9:] / 1e9, rel=1e-9)
    falling = receiver.onto_grid(spectrum, 1e-18 * (51 - spectrum / 1e9), receiver.GRID[9:])
    assert falling == pytest.approx(1e-18 * (51 - receiver.GRID[9:] / 1e9), rel=1e-9)


def test_short_or_bad_spectra_fail(tmp_path):
    # a spectrum of ten points is not the decks' noise grid, and too short to interpolate
    short = np.linspace(receiver.GRID[0], receiver.GRID[-1], 10)
    noise_file(tmp_path / "short.raw", 3e-9, grid=short)
    with pytest.raises(MeasurementError, match="50-point grid"):
        receiver.read_noise(tmp_path / "short.raw")
    with pytest.raises(MeasurementError, match="too short"):
        receiver.onto_grid(short, np.full(10, 9e-18))

    # a spectrum that stops below 50 GHz, falling frequencies and negative or missing values
    low = np.linspace(receiver.GRID[0], 40e9, 50)
    with pytest.raises(MeasurementError, match="span"):
        receiver.onto_grid(low, np.full(50, 9e-18))
    with pytest.raises(MeasurementError, match="rise"):
        receiver.onto_grid(receiver.NOISE_GRID[::-1], np.full(50, 9e-18))
    with pytest.raises(MeasurementError, match="negative"):
        receiver.onto_grid(receiver.NOISE_GRID, np.full(50, -9e-18))
    with pytest.raises(MeasurementError, match="not finite"):
        receiver.onto_grid(receiver.NOISE_GRID, np.full(50, np.nan))

    # a garbled header, values overwritten with text, and a file cut short
    noise_file(tmp_path / "noise.raw", 3e-9, grid=receiver.NOISE_GRID)
    data = (tmp_path / "noise.raw").read_bytes()
    (tmp_path / "header.raw").write_bytes(data.replace(b"Variables:", b"Vairables:"))
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    (tmp_path / "values.raw").write_bytes(data[:start] + b"garbled!" * 16 + data[start + 128:])
    (tmp_path / "cut.raw").write_bytes(data[:-200])
    for name in ("header.raw", "values.raw", "cut.raw"):
        with pytest.raises(MeasurementError):
            receiver.read_noise(tmp_path / name)


def test_curve_file_keeps_each_pair(tmp_path):
    curve_file(tmp_path / "dc.raw", {"ctle1": 1.0, "summer": 2.0})
    first, summer = receiver.read_curves(tmp_path / "dc.raw", [("ctle1_in", "ctle1_out"), ("summer_in", "summer_out")])
    assert first.vout[-1] == pytest.approx(math.tanh(0.5))
    assert summer.vout[-1] == pytest.approx(math.tanh(1.0))
    assert summer.vin[0] == pytest.approx(-0.5)


def test_missing_truncated_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        receiver.read_noise(tmp_path / "absent.raw", GRID, GRID)

    noise_file(tmp_path / "cut.raw", 3e-9)
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-40])
    with pytest.raises(MeasurementError, match="truncated"):
        receiver.read_noise(tmp_path / "cut.raw", GRID, GRID)

    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nsome text that is not a raw file\n" + data[-100:])
    with pytest.raises(MeasurementError):
        receiver.read_noise(tmp_path / "garbled.raw", GRID, GRID)


def test_wrong_grid_and_missing_vector_fail(tmp_path):
    noise_file(tmp_path / "noise.raw", 3e-9, grid=GRID * 2)
    with pytest.raises(MeasurementError, match="grid"):
        receiver.read_noise(tmp_path / "noise.raw", GRID, GRID)

    write_raw(tmp_path / "ac.raw", {"frequency": GRID.astype(complex), "pad": np.ones(GRID.size, complex),
                                    "fe": np.ones(GRID.size, complex)})
    with pytest.raises(MeasurementError, match="ipad"):
        receiver.read_frontend_ac(tmp_path / "ac.raw", GRID)


def test_curve_short_of_its_reach_fails(tmp_path):
    curve_file(tmp_path / "dc.raw", {"ctle1": 1.0, "summer": 2.0})
    pairs = [("ctle1_in", "ctle1_out"), ("summer_in", "summer_out")]
    assert len(receiver.read_curves(tmp_path / "dc.raw", pairs, 0.5)) == 2
    with pytest.raises(MeasurementError, match="ctle1_in spans -0.5 to 0.5 V, short of the 0.52 V"):
        receiver.read_curves(tmp_path / "dc.raw", pairs, 0.52)

    # short on one side only
    sweep = np.linspace(-0.3, 0.6, 10)
    write_raw(tmp_path / "dc.raw", {"v(v-sweep)": sweep, "vin": sweep, "vout": sweep})
    with pytest.raises(MeasurementError, match="short"):
        receiver.read_curves(tmp_path / "dc.raw", [("vin", "vout")], receiver.PAD_REACH)


def test_decks_sweep_past_the_reach():
    chain = (spice.ROOT / "benches" / "model_chain.sp").read_text()
    stages = (spice.ROOT / "benches" / "model_stages.sp").read_text()
    source = float(re.search(r"^\s*dc vsrcp -(\S+) (\S+) ", chain, re.M).group(2))
    stage = float(re.search(r"^\s*dc vstage -(\S+) (\S+) ", stages, re.M).group(2))
    # the pads see about 0.99 of the source at tt and more at ss
    assert 0.99 * source > receiver.PAD_REACH
    assert stage > receiver.STAGE_REACH


def test_falling_curve_input_fails(tmp_path):
    sweep = np.linspace(-0.5, 0.5, 11)
    write_raw(tmp_path / "dc.raw", {"v(v-sweep)": sweep, "vin": sweep[::-1], "vout": sweep})
    with pytest.raises(MeasurementError, match="rise"):
        receiver.read_curves(tmp_path / "dc.raw", [("vin", "vout")])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_tap_lsb_and_sign_from_the_summer_figures():
    lsb, factor = receiver.tap_figures(FIGURES)
    assert lsb == pytest.approx(1.99223e-3)
    assert factor == -1

    # a design whose tap adds at tap_sign = 1 gives the other factor
    flipped = dict(FIGURES, tap_lsb_mv=-1.99223, tap_code32_sign0_mv=65.6124)
    assert receiver.tap_figures(flipped) == (pytest.approx(1.99223e-3), 1)


def test_wrong_tap_sign_is_caught():
    with pytest.raises(MeasurementError, match="same sign"):
        receiver.tap_figures(dict(FIGURES, tap_code32_sign0_mv=65.6124))
    with pytest.raises(MeasurementError, match="32"):
        receiver.tap_figures(dict(FIGURES, tap_code32_sign0_mv=-2 * 65.6124))


def test_kickback_timed_from_the_sampling_instant():
    depth, onset, peak, tau = receiver.kick_figures(FIGURES)
    assert depth == pytest.approx(0.0906)
    assert onset == pytest.approx((14.70 - 18.9185) * 1e-12)
    assert peak == pytest.approx((17.63 - 18.9185) * 1e-12)
    assert tau == pytest.approx((27.25 - 17.63) * 1e-12)
    with pytest.raises(MeasurementError, match="out of order"):
        receiver.kick_figures(dict(FIGURES, kick_onset_ps=17.63, kick_peak_ps=14.70))
    with pytest.raises(MeasurementError, match="out of order"):
        receiver.kick_figures(dict(FIGURES, kick_end_ps=16.0))
    with pytest.raises(MeasurementError, match="outside"):
        receiver.kick_figures(dict(FIGURES, kick_depth=-0.09))
    with pytest.raises(MeasurementError, match="missing"):
        receiver.kick_figures({name: value for name, value in FIGURES.items() if name != "kick_peak_ps"})


def test_tap_delay_and_time_constant():
    clk_to_sample, delay, tau = receiver.timing_figures(FIGURES)
    assert clk_to_sample == pytest.approx(18.9185e-12)
    assert delay == pytest.approx((39.608 - 18.9185) * 1e-12)
    # a single pole reaches 90 % at tau ln 10
    assert 1 - math.exp(-7.1589e-12 / tau) == pytest.approx(0.9)
    with pytest.raises(MeasurementError, match="not later"):
        receiver.timing_figures(dict(FIGURES, clk_to_q_ps=15.0))


def test_trim_figures_in_volts_low_first():
    zero, lsb, (low, high) = receiver.trim_figures(FIGURES)
    assert zero == pytest.approx(-0.146484e-3)
    assert lsb == pytest.approx(2.0813e-3)
    assert (low, high) == (pytest.approx(-0.143311), pytest.approx(0.141162))
    with pytest.raises(MeasurementError, match="127"):
        receiver.trim_figures(dict(FIGURES, trim_lsb_mv=4.1626))


def test_reversed_trim_keeps_its_sign_and_a_sorted_range():
    reversed_trim = dict(FIGURES, trim_lsb_mv=-2.0813, trim_range_pos_mv=-141.162, trim_range_neg_mv=143.311)
    zero, lsb, (low, high) = receiver.trim_figures(reversed_trim)
    assert lsb == pytest.approx(-2.0813e-3)
    assert (low, high) == (pytest.approx(-0.141162), pytest.approx(0.143311))
    with pytest.raises(MeasurementError, match="runs against"):
        receiver.trim_figures(dict(FIGURES, trim_lsb_mv=-2.0813))
    with pytest.raises(MeasurementError, match="one side"):
        receiver.trim_figures(dict(FIGURES, trim_range_neg_mv=20.0))


@pytest.mark.parametrize("name, value", [
    ("tap_lsb_mv", 1.99223e-3),
    ("tap_settle_ps", 7.1589e-12),
    ("clk_to_q_ps", 39.608e-12),
    ("clk_to_sample_ps", 18.9185e-12),
    ("trim_lsb_mv", 2.0813e-3),
    ("trim_range_pos_mv", 0.141162),
])
def test_figures_in_the_wrong_unit_fail(name, value):
    with pytest.raises(MeasurementError, match=name):
        for check in (receiver.tap_figures, receiver.timing_figures, receiver.trim_figures):
            check(dict(FIGURES, **{name: value}))


def test_missing_or_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="missing"):
        receiver.timing_figures({key: value for key, value in FIGURES.items() if key != "tap_settle_ps"})
    with pytest.raises(MeasurementError, match="not a number"):
        receiver.timing_figures(dict(FIGURES, clk_to_q_ps="fast"))
    with pytest.raises(MeasurementError):
        receiver.trim_figures(dict(FIGURES, trim_zero_mv=float("nan")))


def test_stated_noise_and_jitter_of_the_corner():
    assert receiver.stated_figures(spice.corner_params("tt")) == (pytest.approx(1e-3), pytest.approx(0.5e-12),
                                                                 pytest.approx(0.3e-12))
    with pytest.raises(MeasurementError, match="slicer_noise"):
        receiver.stated_figures(dict(spice.corner_params("tt"), slicer_noise=1.0))
    with pytest.raises(MeasurementError, match="clk_rj"):
        receiver.stated_figures(dict(spice.corner_params("tt"), clk_rj=0.3))


# ------------------------------------------------------------------------------
# Whole receiver
# ------------------------------------------------------------------------------

def gain_code_files(folder, codes, gain_db=0.87, phase_deg=-0.3):
    """Front-end files of each code with a gain and phase linear in the code, zin and noise geometric in it
    and a tanh curve of slope 0.02 at code 0 that rises with the gain."""
    for code in codes:
        gain = 0.02 * 10 ** (gain_db * code / 20) * np.exp(1j * np.radians(phase_deg * code))
        frontend_file(folder / f"model_ac_vga{code}.raw", 100 * 1.001 ** code, gain)
        noise_file(folder / f"model_noise_frontend{code}.raw", 1e-9 * 1.02 ** code)
        sweep = np.linspace(-0.6, 0.6, 25)
        scale = 0.02 * 10 ** (0.87 * code / 20)
        write_raw(folder / f"model_dc_frontend{code}.raw",
                  {"v(v-sweep)": sweep, "vin": 0.9 * sweep, "vout": scale * np.tanh(0.9 * sweep)})


def stage_files(folder):
    for code in CTLE_CODES:
        stage_file(folder / f"model_ac_ctle{code}.raw", 0.8, 1 + 0.1 * code, 1.1 + 0.01 * code)
        noise_file(folder / f"model_noise_ctle1_{code}.raw", 2e-9)
        noise_file(folder / f"model_noise_ctle2_{code}.raw", 4e-9)
    noise_file(folder / "model_noise_summer.raw", 5e-9)
    curve_file(folder / "model_dc_stages.raw", {"ctle1": 1.0, "ctle2": 1.5, "summer": 2.0})


def build(folder):
    return receiver.build_receiver("tt", folder, FIGURES, spice.corner_params("tt"), GRID, GRID)


def test_receiver_from_a_folder_of_files(tmp_path):
    gain_code_files(tmp_path, [*receiver.MEASURED_GAIN, receiver.CHECK_GAIN])
    stage_files(tmp_path)

    found = build(tmp_path)
    assert found.zin[7][0] == pytest.approx(100 * 1.001 ** 7)
    assert found.frontend[31][3] == pytest.approx(0.02 * 10 ** (0.87 * 31 / 20) * np.exp(-1j * np.radians(9.3)))
    assert found.ctle2[5][0] == pytest.approx(1.5)
    assert found.summer[0] == pytest.approx(1.25)
    assert found.noise_frontend[3][0] == pytest.approx((1e-9 * 1.02 ** 3) ** 2)
    assert found.noise_ctle2[9][0] == pytest.approx(16e-18)
    assert found.noise_summer[0] == pytest.approx(25e-18)
    assert found.curve_frontend[10].vin[-1] == pytest.approx(0.54)
    assert found.curve_summer.vout[-1] == pytest.approx(math.tanh(1.0))
    assert found.tap_sign_factor == -1 and found.tap_lsb == pytest.approx(1.99223e-3)

    (tmp_path / "model_noise_ctle1_4.raw").unlink()
    with pytest.raises(MeasurementError, match="model_noise_ctle1_4.raw is missing"):
        build(tmp_path)


def test_every_gain_code_comes_from_its_neighbours(tmp_path):
    gain_code_files(tmp_path, [*receiver.MEASURED_GAIN, receiver.CHECK_GAIN])
    stage_files(tmp_path)
    found = build(tmp_path)
    assert sorted(found.frontend) == list(VGA_CODES)
    for code in VGA_CODES:
        gain = 0.02 * 10 ** (0.87 * code / 20) * np.exp(-1j * np.radians(0.3 * code))
        assert found.frontend[code] == pytest.approx(np.full(GRID.size, gain), rel=1e-9)
        assert found.zin[code] == pytest.approx(np.full(GRID.size, 100 * 1.001 ** code), rel=1e-9)
        assert found.noise_frontend[code] == pytest.approx(np.full(GRID.size, (1e-9 * 1.02 ** code) ** 2), rel=1e-9)
        scale = 0.02 * 10 ** (0.87 * code / 20)
        assert found.curve_frontend[code].vout == pytest.approx(scale * np.tanh(found.curve_frontend[code].vin),
                                                                rel=1e-6, abs=1e-12)


def test_gain_interpolates_in_db_and_phase_between_codes():
    # 6 dB and 40 degrees over a span of 4 codes: linear magnitude would give -3.5 dB at its middle
    lower, upper = np.full(3, 1.0 + 0j), np.full(3, 2 * np.exp(1j * np.radians(40)))
    middle = receiver.geometric(lower, upper, 0.5)
    assert 20 * np.log10(np.abs(middle)) == pytest.approx(np.full(3, 20 * np.log10(2) / 2))
    assert np.degrees(np.angle(middle)) == pytest.approx(np.full(3, 20.0))
    assert receiver.geometric(lower, upper, 0.25) != pytest.approx(receiver.geometric(lower, upper, 0.75))

    # across -180 degrees the phase still takes the short way
    lower, upper = np.array([np.exp(1j * np.radians(170))]), np.array([np.exp(1j * np.radians(-170))])
    assert np.degrees(np.angle(receiver.geometric(lower, upper, 0.5)))[0] == pytest.approx(180.0)

    with pytest.raises(MeasurementError, match="zero"):
        receiver.geometric(np.zeros(3), np.ones(3), 0.5)
    with pytest.raises(MeasurementError, match="sign"):
        receiver.geometric(np.ones(3), -np.ones(3), 0.5)


def test_neighbours_of_a_gain_code():
    assert receiver.neighbours(9) == (8, 12, 0.25)
    assert receiver.neighbours(11) == (8, 12, 0.75)
    assert receiver.neighbours(2) == (1, 4, pytest.approx(1 / 3))
    assert receiver.neighbours(16) == (16, 16, 0.0)
    assert receiver.neighbours(6, (0, 4, 8, 12)) == (4, 8, 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        receiver.neighbours(32)

    # training visits codes 14 to 31, which must all be measured
    assert set(range(14, 32)) <= set(receiver.MEASURED_GAIN)
    assert receiver.CHECK_GAIN not in receiver.MEASURED_GAIN
    assert {0, 1, 31} <= set(receiver.MEASURED_GAIN)


def test_check_code_off_its_interpolation_fails(tmp_path):
    stage_files(tmp_path)

    # the check code measured a code away, as a slip of one code would give
    gain_code_files(tmp_path, receiver.MEASURED_GAIN)
    (tmp_path / "slip").mkdir()
    gain_code_files(tmp_path / "slip", [receiver.CHECK_GAIN + 1])
    for kind in ("ac_vga", "noise_frontend", "dc_frontend"):
        (tmp_path / "slip" / f"model_{kind}{receiver.CHECK_GAIN + 1}.raw").rename(
            tmp_path / f"model_{kind}{receiver.CHECK_GAIN}.raw")
    with pytest.raises(MeasurementError, match=r"gain code 9 differs from its interpolation: gain_db = 0\.87"):
        build(tmp_path)

    # a gain that bends between measured codes, 0.1 dB off at the check code
    gain_code_files(tmp_path, [receiver.CHECK_GAIN], gain_db=0.87 + 0.1 / receiver.CHECK_GAIN)
    with pytest.raises(MeasurementError, match="gain_db = 0.1 "):
        build(tmp_path)

    # and one just inside the limit
    gain_code_files(tmp_path, [receiver.CHECK_GAIN], gain_db=0.87 + 0.03 / receiver.CHECK_GAIN)
    assert build(tmp_path).frontend[receiver.CHECK_GAIN][0] == pytest.approx(
        0.02 * 10 ** (0.87 * 9 / 20) * np.exp(-1j * np.radians(2.7)), rel=1e-9)

    (tmp_path / f"model_ac_vga{receiver.CHECK_GAIN}.raw").unlink()
    with pytest.raises(MeasurementError, match="model_ac_vga9.raw is missing"):
        build(tmp_path)


def test_magnitude_interpolated_linearly_fails_the_check():
    # a front end of 0.87 dB a code: magnitude interpolated linearly between 8 and 12 is 0.14 dB high at 9
    gain = {code: np.full(4, 0.02 * 10 ** (0.87 * code / 20) + 0j) for code in (8, 9, 12)}
    linear = 0.75 * gain[8] + 0.25 * gain[12]
    assert 20 * np.log10(np.abs(linear[0] / gain[9][0])) == pytest.approx(0.14, abs=0.01)
    curve = Curve(np.linspace(-0.6, 0.6, 25), np.tanh(np.linspace(-0.6, 0.6, 25)))
    wanted = (np.full(4, 100.0 + 0j), gain[9], np.full(4, 1e-18), curve)
    with pytest.raises(MeasurementError, match="gain_db"):
        receiver.check_interpolation({9: (wanted[0], linear, wanted[2], curve)}, wanted, 9)
    assert receiver.check_interpolation({9: (wanted[0], receiver.geometric(gain[8], gain[12], 0.25), wanted[2],
                                             curve)}, wanted, 9)["gain_db"] < 1e-9


@pytest.mark.parametrize("name, change", [
    ("phase_deg", {"phase_deg": -0.3 - 1.0 / 9}),
    ("noise_pct", {"noise": 1.05}),
    ("curve_pct", {"curve": 1.03}),
    ("zin_pct", {"zin": 1.005}),
])
def test_each_check_limit_trips(tmp_path, name, change):
    gain_code_files(tmp_path, [*receiver.MEASURED_GAIN, receiver.CHECK_GAIN])
    tables = receiver.gain_tables({code: receiver.read_gain_code(tmp_path, code, GRID, GRID)
                                   for code in receiver.MEASURED_GAIN})
    zin, frontend, noise, curve = receiver.read_gain_code(tmp_path, receiver.CHECK_GAIN, GRID, GRID)
    assert max(receiver.check_interpolation(tables, (zin, frontend, noise, curve)).values()) < 1e-6
    if "phase_deg" in change:
        gain_code_files(tmp_path, [receiver.CHECK_GAIN], phase_deg=change["phase_deg"])
        zin, frontend, noise, curve = receiver.read_gain_code(tmp_path, receiver.CHECK_GAIN, GRID, GRID)
    zin = zin * change.get("zin", 1)
    noise = noise * change.get("noise", 1)
    curve = Curve(curve.vin, curve.vout * change.get("curve", 1))
    with pytest.raises(MeasurementError, match=name):
        receiver.check_interpolation(tables, (zin, frontend, noise, curve))


def test_measurement_stops_before_ngspice_without_the_block_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver.spice, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    with pytest.raises(MeasurementError, match="tap_lsb_mv is missing"):
        receiver.measure_receiver("tt", tmp_path, figures={})


def test_noise_run_on_klu_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver.spice, "prepare", lambda folder, *args: Path(folder))
    log = "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"
    monkeypatch.setattr(receiver.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(MeasurementError, match="KLU"):
        receiver.measure_receiver("tt", tmp_path, figures=FIGURES)


def test_dfe_loop_adds_latch_delay_and_tap_settling():
    # 39.608 - 18.9185 + 7.1589
    assert receiver.dfe_loop_ps(FIGURES) == pytest.approx(27.8484, abs=1e-3)


def test_dfe_loop_counts_from_the_sampling_instant():
    later = dict(FIGURES, clk_to_sample_ps=28.9185)
    assert receiver.dfe_loop_ps(later) == pytest.approx(17.8484, abs=1e-3)


def test_dfe_loop_refuses_missing_settling():
    with pytest.raises(MeasurementError):
        receiver.dfe_loop_ps({key: value for key, value in FIGURES.items() if key != "tap_settle_ps"})


def test_model_parts_cover_every_code_once():
    vga = [code for part in receiver.CHAIN_PARTS for code in part["vga_codes"]]
    ctle_ac = [code for part in receiver.CHAIN_PARTS for code in part["ctle_codes"]]
    ctle_noise = [code for part in receiver.STAGE_PARTS for code in part["ctle_codes"]]
    assert sorted(vga) == sorted([*receiver.MEASURED_GAIN, receiver.CHECK_GAIN])
    assert [part["vga_codes"] for part in receiver.CHAIN_PARTS].count([receiver.CHECK_GAIN]) == 1
    assert sorted(ctle_ac) == list(CTLE_CODES)
    assert sorted(ctle_noise) == list(CTLE_CODES)
    assert [part["write_levels"] for part in receiver.CHAIN_PARTS].count(1) == 1
    assert receiver.CHAIN_PARTS[0]["write_levels"] == 1
    assert [part["summer_runs"] for part in receiver.STAGE_PARTS].count(1) == 1


def test_model_decks_take_their_parts():
    for deck, parts in (("model_chain", receiver.CHAIN_PARTS), ("model_stages", receiver.STAGE_PARTS)):
        text = (spice.ROOT / "benches" / f"{deck}.sp").read_text()
        for part in parts:
            spice.set_variables(text, part)


def test_model_parts_declare_every_file_once():
    declared = [name for deck, parts in (("model_chain", receiver.CHAIN_PARTS), ("model_stages", receiver.STAGE_PARTS))
                for part in parts for name in receiver.part_outputs(deck, part)]
    wanted = [f"model_{kind}{code}.raw" for code in [*receiver.MEASURED_GAIN, receiver.CHECK_GAIN]
              for kind in ("ac_vga", "noise_frontend", "dc_frontend")]
    wanted += [f"model_ac_ctle{code}.raw" for code in CTLE_CODES]
    wanted += [f"model_noise_ctle{stage}_{code}.raw" for code in CTLE_CODES for stage in (1, 2)]
    wanted += ["model_noise_summer.raw", "model_dc_stages.raw", "model_levels.spice"]
    assert sorted(declared) == sorted(wanted)
    assert receiver.part_outputs("model_chain", receiver.CHAIN_PARTS[0]) == ["model_levels.spice"]


def test_model_part_outputs_are_lines_of_their_deck():
    for deck, parts in (("model_chain", receiver.CHAIN_PARTS), ("model_stages", receiver.STAGE_PARTS)):
        text = (spice.ROOT / "benches" / f"{deck}.sp").read_text()
        for part in parts:
            spice.check_outputs(spice.set_variables(text, part), receiver.part_outputs(deck, part))
    with pytest.raises(spice.SimulationError):
        spice.check_outputs((spice.ROOT / "benches" / "model_stages.sp").read_text(), ["model_ac_vga3.raw"])


def test_model_parts_run_once_on_the_pool_with_levels_first(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver.spice, "prepare", lambda folder, *args: Path(folder))
    monkeypatch.setenv("WICKFIN_MODEL_WORKERS", "3")
    done, running, most = [], set(), [0]
    lock = threading.Lock()

    def run(text, folder, name, outputs=()):
        with lock:
            if name.startswith("model_stages"):
                assert "model_chain_0" in done
            running.add(name)
            most[0] = max(most[0], len(running))
        time.sleep(0.05)
        with lock:
            running.discard(name)
            done.append(name)
        return "Using SPARSE 1.3 as Direct Linear Solver\n"
    monkeypatch.setattr(receiver.spice, "run", run)
    receiver.run_model_decks("tt", tmp_path)
    expected = [f"model_chain_{index}" for index in range(len(receiver.CHAIN_PARTS))]
    expected += [f"model_stages_{index}" for index in range(len(receiver.STAGE_PARTS))]
    assert sorted(done) == sorted(expected)
    assert most[0] == 3


def test_a_failed_model_part_fails_the_decks(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver.spice, "prepare", lambda folder, *args: Path(folder))

    def run(text, folder, name, outputs=()):
        if name == "model_chain_3":
            raise spice.SimulationError(f"{name} did not write {outputs[0]}")
        return "Using SPARSE 1.3 as Direct Linear Solver\n"
    monkeypatch.setattr(receiver.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="model_chain_3 did not write model_ac_vga24.raw"):
        receiver.run_model_decks("tt", tmp_path)


def test_model_workers_refuse_a_bad_count(monkeypatch):
    monkeypatch.delenv("WICKFIN_MODEL_WORKERS", raising=False)
    assert receiver.model_workers() == receiver.MODEL_WORKERS
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("WICKFIN_MODEL_WORKERS", bad)
        with pytest.raises(MeasurementError, match="WICKFIN_MODEL_WORKERS"):
            receiver.model_workers()


# Slicer figures at both ends of the summer's window, as the slicer deck prints them
ENDS = {"trim_cm_low_v": 0.47, "trim_cm_high_v": 0.53,
        "trim_zero_cm_low_mv": -0.9, "trim_zero_cm_high_mv": -1.5,
        "trim_lsb_cm_low_mv": 1.4, "trim_lsb_cm_high_mv": 1.8,
        "trim_range_pos_cm_low_mv": 90.0, "trim_range_pos_cm_high_mv": 114.0,
        "trim_range_neg_cm_low_mv": -94.0, "trim_range_neg_cm_high_mv": -118.0}


@pytest.mark.parametrize("cm, lsb, zero", [(0.47, 1.4, -0.9), (0.53, 1.8, -1.5), (0.50, 1.6, -1.2),
                                           (0.485, 1.5, -1.05)])
def test_trim_taken_at_the_summer_common_mode(cm, lsb, zero):
    figures = dict(FIGURES, **ENDS, summer_out_cm_v=cm)
    found_zero, found_lsb, (bottom, top) = receiver.trim_figures(figures)
    assert found_lsb == pytest.approx(lsb * 1e-3)
    assert found_zero == pytest.approx(zero * 1e-3)
    weight = (cm - 0.47) / 0.06
    assert top == pytest.approx((90.0 + weight * 24.0) * 1e-3)
    assert bottom == pytest.approx((-94.0 - weight * 24.0) * 1e-3)


def test_trim_common_mode_outside_the_window_takes_the_nearer_end():
    low = receiver.trim_figures(dict(FIGURES, **ENDS, summer_out_cm_v=0.40))
    high = receiver.trim_figures(dict(FIGURES, **ENDS, summer_out_cm_v=0.60))
    assert low[1] == pytest.approx(1.4e-3) and high[1] == pytest.approx(1.8e-3)


def test_trim_without_ends_keeps_the_single_set():
    assert receiver.trim_figures(FIGURES)[1] == pytest.approx(FIGURES["trim_lsb_mv"] * 1e-3)


@pytest.mark.parametrize("change", [{"summer_out_cm_v": None}, {"trim_cm_low_v": 0.53, "trim_cm_high_v": 0.47},
                                    {"trim_lsb_cm_high_mv": "wide"}])
def test_trim_ends_refuse_a_garbled_set(change):
    figures = dict(FIGURES, **ENDS, summer_out_cm_v=0.5)
    figures.update(change)
    figures = {key: value for key, value in figures.items() if value is not None}
    with pytest.raises(MeasurementError):
        receiver.trim_figures(figures)


def test_trim_ends_refuse_a_partial_set():
    figures = dict(FIGURES, **ENDS, summer_out_cm_v=0.5)
    figures.pop("trim_range_neg_cm_low_mv")
    with pytest.raises(MeasurementError, match="trim_range_neg_cm_low_mv"):
        receiver.trim_figures(figures)
