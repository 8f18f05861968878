# ------------------------------------------------------------------------------
# test_trim.py             trim search, thresholds and mismatch draws
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import trim  # noqa: E402

LSB = 2e-3


def slicer(offset, lsb=LSB):
    """Threshold of an ideal trimmed slicer and its decision at zero input."""
    def threshold(code):
        return offset + code * lsb

    def decide(code):
        return threshold(code) < 0

    return threshold, decide


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-0.1, -0.0331, -0.0049, 0.0, 0.0007, 0.0173, 0.1219])
def test_search_lands_within_one_step(offset):
    threshold, decide = slicer(offset)
    code = trim.search(decide)
    assert threshold(code) < 0 <= threshold(code + 1)
    assert abs(code - (-offset / LSB)) <= 1


def test_search_sign_follows_offset():
    assert trim.search(slicer(-0.030)[1]) == 14
    assert trim.search(slicer(0.030)[1]) == -16


def test_search_asks_seven_decisions():
    asked = []
    _, decide = slicer(0.0123)

    def counted(code):
        asked.append(code)
        return decide(code)

    trim.search(counted)
    assert len(asked) == 7
    assert asked[0] == 0


@pytest.mark.parametrize("offset, expected", [(-0.0117, 6), (-0.0103, 5), (0.0117, -6), (0.0103, -5)])
def test_calibrate_keeps_nearer_code(offset, expected):
    threshold, decide = slicer(offset)
    assert trim.calibrate(decide, lambda code: abs(threshold(code))) == expected


def test_calibrate_with_a_wide_step_keeps_nearer_side():
    # An 11 mV step between codes -1 and 0, with code 0 the nearer one
    def threshold(code):
        return -0.0045 + code * LSB + (0.009 if code >= 0 else 0.0)

    code = trim.calibrate(lambda code: threshold(code) < 0, lambda code: abs(threshold(code)))
    assert code == 0
    assert abs(threshold(code)) < 0.0046


def test_search_fails_when_never_crossing():
    with pytest.raises(trim.TrimError, match="top code"):
        trim.search(lambda code: True)
    with pytest.raises(trim.TrimError, match="bottom code"):
        trim.search(lambda code: False)
    with pytest.raises(trim.TrimError):
        trim.search(slicer(0.2)[1])


def test_search_at_the_ends_of_range():
    assert trim.search(slicer(0.127)[1]) == -64
    assert trim.search(slicer(-0.1259)[1]) == 62


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [-0.0731, -0.0012, 0.0, 0.0049, 0.151])
def test_bisect_finds_edge(edge):
    found = trim.bisect(lambda value: value > edge, -0.016, 0.016, 1e-5)
    assert abs(found - edge) < 1e-5


def test_bisect_fails_on_a_constant_decision():
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda value: True, -0.01, 0.01, 1e-5)
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda value: False, -0.01, 0.01, 1e-5)
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda value: value > 0, 0.01, -0.01, 1e-5)


@pytest.mark.parametrize("edge", [-0.0833, -0.0021, 0.00037, 0.0419])
def test_crossing_of_a_saturating_output(edge):
    calls = []

    def output(value):
        calls.append(value)
        return 0.7 * math.tanh((value - edge) / 0.4e-3)

    found = trim.crossing(output, edge + 1.3e-3, 0.5e-3, 2e-5)
    assert abs(found - edge) < 2e-5
    assert len(calls) < 40


def test_crossing_fails_without_a_zero():
    with pytest.raises(trim.TrimError):
        trim.crossing(lambda value: 0.3, 0.0, 1e-3, 1e-5)
    with pytest.raises(trim.TrimError):
        trim.crossing(lambda value: 0.001 - value, 0.0, 1e-3, 1e-5, limit=0.01)


def test_largest_step_in_both_orders():
    thresholds = [0.0, 0.002, 0.004, 0.015, 0.017]
    assert trim.largest_step(thresholds) == pytest.approx(0.011)
    assert trim.largest_step(thresholds[::-1]) == pytest.approx(-0.011)
    assert trim.largest_step([0.0, 0.009, 0.011]) == pytest.approx(0.009)


@pytest.mark.parametrize("table", [[], [0.1], [0.0, float("nan")], [[0.0, 1.0], [2.0, 3.0]]])
def test_largest_step_rejects_garbled_tables(table):
    with pytest.raises(trim.TrimError):
        trim.largest_step(table)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

NETLIST = """* two cells
.subckt other a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2 nf=1
.ends
.subckt strongarm inp inn vdd vss
N1 tail clk vss vss nmos_lvt l=20n nfin=32 nf=1
N2 xn inp tail vss nmos_lvt l=20n nfin=8 nf=2
C1 xn vss 1f
N3 xp inn tail vss nmos_lvt l=20n nfin=1 nf=1
.ends
"""


def test_devices_of_one_subcircuit():
    body = trim.subcircuit(NETLIST, "strongarm")
    assert trim.devices(body) == [("N1", 32, 1), ("N2", 8, 2), ("N3", 1, 1)]


@pytest.mark.parametrize("text", ["N1 a b c d nmos_lvt l=20n nf=1", "N1 a b c d nmos_lvt nfin=0 nf=1", "C1 a b 1f"])
def test_devices_reject_garbled_lines(text):
    with pytest.raises(trim.TrimError):
        trim.devices(f".subckt strongarm a b\n{text}\n.ends")


def test_missing_subcircuit_fails():
    with pytest.raises(trim.TrimError):
        trim.subcircuit(NETLIST, "sr_latch")


def test_offsets_scale_with_fins_and_fingers():
    found = [("N1", 1, 1), ("N2", 4, 1), ("N3", 2, 8)]
    draws = np.array([list(trim.offsets(found, 0.030, seed).values()) for seed in range(4000)])
    sigma = draws.std(axis=0)
    assert sigma[0] == pytest.approx(0.030, rel=0.05)
    assert sigma[1] == pytest.approx(0.015, rel=0.05)
    assert sigma[2] == pytest.approx(0.0075, rel=0.05)
    assert abs(draws.mean(axis=0)).max() < 0.002


def test_offsets_are_fixed_by_seed():
    found = [("N1", 1, 1), ("N2", 4, 1)]
    assert trim.offsets(found, 0.03, 7) == trim.offsets(found, 0.03, 7)
    assert trim.offsets(found, 0.03, 7) != trim.offsets(found, 0.03, 8)
    with pytest.raises(trim.TrimError):
        trim.offsets(found, 0.0, 7)


def test_offsets_written_as_delvtrand_with_sign():
    body = trim.subcircuit(NETLIST, "strongarm")
    text = trim.with_offsets(body, {"N1": 0.012, "N3": -0.004})
    lines = text.split("\n")
    assert lines[1].endswith("delvtrand=-1.200000e-02")
    assert "delvtrand" not in lines[2]
    assert lines[4].endswith("delvtrand=4.000000e-03")
