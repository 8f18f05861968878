# ------------------------------------------------------------------------------
# test_plot_pi.py          interpolator transfer plot
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_pi  # noqa: E402
from wickfin.phase import PhaseError  # noqa: E402


def write_turn(path, phases):
    path.write_text("".join(f"{code} {value % 160.0:.4f}\n" for code, value in enumerate(phases)))
    return path


def test_linear_turn_has_no_deviation(tmp_path):
    path = write_turn(tmp_path / "phases_ps.txt", 30.0 + 1.25 * np.arange(128))
    turn, unwrapped, deviation = plot_pi.curves(path)
    assert unwrapped[-1] - unwrapped[0] == pytest.approx(127 * 1.25, abs=1e-3)
    assert np.max(np.abs(deviation)) < 1e-3
    assert turn["inl_ps"] < 1e-3


def test_bow_shows_at_its_code(tmp_path):
    codes = np.arange(128)
    bow = 2.0 * np.sin(np.pi * codes / 128)
    path = write_turn(tmp_path / "phases_ps.txt", 100.0 + 1.25 * codes + bow)
    turn, _, deviation = plot_pi.curves(path)
    assert int(np.argmax(deviation)) == 64
    assert deviation[64] == pytest.approx(2.0, abs=1e-3)
    assert turn["inl_ps"] == pytest.approx(2.0, abs=1e-3)


def test_plot_writes_png(tmp_path):
    path = write_turn(tmp_path / "phases_ps.txt", 1.25 * np.arange(128))
    out = tmp_path / "pi.png"
    plot_pi.plot([("tt", path)], out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0\n1 x\n")
    with pytest.raises(PhaseError, match="not a code and a phase"):
        plot_pi.read_phases(garbled)
    with pytest.raises(PhaseError, match="cannot read"):
        plot_pi.read_phases(tmp_path / "absent.txt")
    short = write_turn(tmp_path / "short.txt", 1.25 * np.arange(100))
    with pytest.raises(PhaseError):
        plot_pi.curves(short)
