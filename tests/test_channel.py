# ------------------------------------------------------------------------------
# test_channel.py          channel model, its SPICE view and the pulse check
# ------------------------------------------------------------------------------
import struct
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "spice")]
import channel_check  # noqa: E402
from model import channel  # noqa: E402
from wickfin import spice  # noqa: E402

NYQUIST = np.array([channel.NYQUIST])
LOSSLESS = channel.Section("lossless", 0.1, 6.5e-9, 0.0, 10e6, 0.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------
def test_lossless_matched_line_is_a_pure_delay():
    f = np.array([1e8, 1e9, 6.25e9, 2e10])
    s21 = channel.s21(f, (LOSSLESS,), shorted=True)
    delay = LOSSLESS.delay * LOSSLESS.length
    assert np.allclose(np.abs(s21), 1, atol=1e-9)
    assert np.allclose(s21, np.exp(-2j * np.pi * f * delay), atol=1e-9)


@pytest.mark.parametrize("resistance", [10.0, 37.0, 100.0])
def test_series_resistance_between_50_ohm_ports(resistance):
    chain = channel.series_chain(np.full((3, 1, 1), resistance))
    s21 = 2 * channel.far_end(chain, [1.0])[:, 0]
    assert np.allclose(s21, 100 / (100 + resistance))


def test_lossless_pulse_is_the_delayed_trapezoid():
    time, voltage = channel.pulse_response(channel.s21, sections=(LOSSLESS,))
    delay = LOSSLESS.delay * LOSSLESS.length
    start = 100e-12 + delay
    ramp = np.clip((time - start) / channel.EDGE, 0, 1)
    fall = np.clip((time - start - channel.UI) / channel.EDGE, 0, 1)
    assert np.max(np.abs(voltage - (ramp - fall))) < 1e-2


def test_cursors_sample_every_ui():
    time = np.arange(0, 1e-9, 1e-12)
    samples = channel.cursors(time, time * 1e9, 100e-12, count=4)
    assert np.allclose(samples, [0.1, 0.18, 0.26, 0.34])


def test_loss_laws_follow_sqrt_f_and_flat_tan_delta():
    f = np.logspace(8, np.log10(2e10), 30)
    for section in channel.SECTIONS:
        skin = channel.resistance(section, f) / (section.r_dc * np.sqrt(1 + f / section.f_skin))
        dielectric = channel.loss_tangent(section, f) / section.tan_delta
        assert np.all(np.abs(skin - 1) < 0.1)
        assert np.all(np.abs(dielectric - 1) < 0.15)


# ------------------------------------------------------------------------------
# Targets at 6.25 GHz
# ------------------------------------------------------------------------------
def test_victim_loss_in_window():
    loss = -channel.db(channel.s21(NYQUIST))[0]
    assert 16.0 <= loss <= 16.5


@pytest.mark.parametrize("aggressor", [1, 2])
def test_fext_in_window(aggressor):
    fext = channel.db(channel.fext(NYQUIST, aggressor))[0]
    assert -35.0 <= fext <= -34.0


def test_swapped_aggressors_swap_fext():
    first, second = (channel.db(channel.fext(NYQUIST, a))[0] for a in (1, 2))
    swapped = channel.mirrored()
    assert abs(first - second) > 0.1
    assert channel.db(channel.fext(NYQUIST, 1, swapped))[0] == pytest.approx(second, abs=1e-9)
    assert channel.db(channel.fext(NYQUIST, 2, swapped))[0] == pytest.approx(first, abs=1e-9)


def test_uncoupled_channel_has_no_fext():
    quiet = tuple(replace(section, k1=0.0, k2=0.0) for section in channel.SECTIONS)
    assert np.all(np.abs(channel.fext(NYQUIST, 1, quiet)) < 1e-12)


def test_generated_view_is_current():
    import gen_channel
    assert (ROOT / "spice" / "channel.sp").read_text() == gen_channel.render(gen_channel.build())


# ------------------------------------------------------------------------------
# Pulse check
# ------------------------------------------------------------------------------
def model_pulse():
    time, voltage = channel.victim_pulse(start=channel_check.START, step=channel_check.STEP)
    keep = time <= channel_check.STOP
    return time[keep], voltage[keep]


def test_pulse_error_of_known_signals():
    time, voltage = model_pulse()
    assert channel_check.pulse_error(time, voltage) == pytest.approx(0, abs=1e-9)
    assert channel_check.pulse_error(time, 1.05 * voltage) == pytest.approx(5, rel=1e-6)
    assert channel_check.pulse_error(time, -voltage) == pytest.approx(200, rel=1e-6)
    assert channel_check.pulse_error(time + 20e-12, voltage) > 10


def write_raw(path, time, rp, rn):
    head = ("Title: channel pulse\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 3\nNo. Points: {len(time)}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(rp)\tvoltage\n\t2\tv(rn)\tvoltage\nBinary:\n")
    body = b"".join(struct.pack("<3d", *row) for row in zip(time, rp, rn))
    path.write_bytes(head.encode() + body)


def test_raw_reader_round_trip(tmp_path):
    time, voltage = model_pulse()
    write_raw(tmp_path / "pulse.raw", time, voltage / 2, -voltage / 2)
    found = channel_check.pulse_from_raw(tmp_path / "pulse.raw")
    assert channel_check.pulse_error(*found) == pytest.approx(0, abs=1e-9)


def test_truncated_raw_is_refused(tmp_path):
    time, voltage = model_pulse()
    write_raw(tmp_path / "pulse.raw", time, voltage / 2, -voltage / 2)
    data = (tmp_path / "pulse.raw").read_bytes()
    (tmp_path / "pulse.raw").write_bytes(data[:-100])
    with pytest.raises(spice.SimulationError):
        channel_check.pulse_from_raw(tmp_path / "pulse.raw")


def test_short_run_is_refused(tmp_path):
    time, voltage = model_pulse()
    half = len(time) // 2
    write_raw(tmp_path / "pulse.raw", time[:half], voltage[:half] / 2, -voltage[:half] / 2)
    with pytest.raises(spice.SimulationError):
        channel_check.pulse_from_raw(tmp_path / "pulse.raw")


def test_raw_without_the_far_end_is_refused(tmp_path):
    time, voltage = model_pulse()
    write_raw(tmp_path / "pulse.raw", time, voltage, -voltage)
    data = (tmp_path / "pulse.raw").read_bytes().replace(b"v(rn)", b"v(xx)")
    (tmp_path / "pulse.raw").write_bytes(data)
    with pytest.raises(spice.SimulationError):
        channel_check.pulse_from_raw(tmp_path / "pulse.raw")


# Tests that run ngspice carry "ngspice" in their names; -k "not ngspice"
# leaves them out.
def test_ngspice_pulse_within_two_percent(tmp_path):
    assert channel_check.check(tmp_path) < 2.0


def test_ngspice_error_in_log_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(channel_check, "DECK", channel_check.DECK.replace("spice/channel.sp", "spice/none.sp"))
    with pytest.raises(spice.SimulationError):
        channel_check.check(tmp_path)
