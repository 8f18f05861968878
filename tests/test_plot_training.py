# ------------------------------------------------------------------------------
# test_plot_training.py    training trace columns and state spans
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import plot_training  # noqa: E402

ROWS = [
    (0,     0, 0,  0,  0, 0, 0, 0, 36, 36),
    (12500, 1, 0,  0,  0, 0, 3, -2, 39, 34),
    (25000, 2, 16, 0,  4, 1, 3, -2, 39, 34),
    (37500, 2, 17, 5,  6, 0, 3, -2, 39, 34),
    (50000, 3, 18, 13, 9, 1, 3, -2, 39, 34),
]


def test_columns_in_microseconds_with_a_signed_tap():
    data = plot_training.columns(ROWS)
    assert data["time"] == pytest.approx([0, 1.0, 2.0, 3.0, 4.0])
    # tap_sign 1 subtracts, so it is the positive weight
    assert list(data["tap"]) == [0, 0, 4, -6, 9]
    assert list(data["state"]) == [0, 1, 2, 2, 3]
    assert data["trims"][1].tolist() == [3, -2, 39, 34]


def test_spans_cover_each_state_once_in_order():
    data = plot_training.columns(ROWS)
    spans = plot_training.spans(data["time"], data["state"], 5.0)
    assert spans == [(0.0, 1.0, 0), (1.0, 2.0, 1), (2.0, 4.0, 2), (4.0, 5.0, 3)]


@pytest.mark.parametrize("rows", [[], [ROWS[0]], [row[:9] for row in ROWS], list(reversed(ROWS))])
def test_short_garbled_or_backward_traces_fail(rows):
    with pytest.raises(ValueError):
        plot_training.columns(rows)


def test_plot_writes_a_png(tmp_path):
    outcome = {"trace": ROWS, "ui": 62500, "corner": "tt", "case": "nominal"}
    path = tmp_path / "trace.png"
    plot_training.plot(outcome, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert np.isfinite(path.stat().st_size)
