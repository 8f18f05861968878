# ------------------------------------------------------------------------------
# test_reach_edge.py       reach search and the channels at its edge
# ------------------------------------------------------------------------------
import pickle
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from model import channel, reach  # noqa: E402
from wickfin import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Synthetic sweep
# ------------------------------------------------------------------------------
@dataclass
class Trial:
    length:   float
    loss_db:  float
    covered:  bool


class Sweep:
    """Loss of 50 dB/m over 3 dB of connector, covered up to edge_db, every length evaluated kept."""

    def __init__(self, edge_db, floor_db=None):
        self.edge_db = edge_db
        self.floor_db = floor_db
        self.lengths = []

    def __call__(self, length):
        self.lengths.append(length)
        loss = 3.0 + 50.0 * length
        covered = loss <= self.edge_db and (self.floor_db is None or loss >= self.floor_db)
        return Trial(length, loss, covered)


LENGTHS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]


@pytest.mark.parametrize("order", [LENGTHS, LENGTHS[::-1]], ids=["rising", "falling"])
@pytest.mark.parametrize("edge_db", [12.37, 21.02, 27.9])
def test_edge_of_a_known_sweep_within_resolution(order, edge_db):
    found = reach.edge(Sweep(edge_db), order)
    assert found.covered.covered and not found.beyond.covered
    assert edge_db - reach.RESOLUTION <= found.reach_db <= edge_db
    assert edge_db < found.beyond.loss_db <= found.reach_db + reach.RESOLUTION
    assert [point.length for point in found.points] == sorted(point.length for point in found.points)


def test_edge_bisects_only_between_the_bracketing_points():
    sweep = Sweep(17.6)
    found = reach.edge(sweep, LENGTHS)
    refined = sweep.lengths[len(LENGTHS):]
    assert refined and all(0.2 < length < 0.3 for length in refined)
    assert found.covered.length < found.beyond.length


def test_edge_takes_the_top_of_the_longest_covered_run():
    # covered from 8 to 23 dB only, so the lowest points are not
    found = reach.edge(Sweep(23.0, floor_db=9.0), LENGTHS)
    assert 22.9 <= found.reach_db <= 23.0


def test_sweep_with_no_covered_point_fails():
    with pytest.raises(reach.ReachError, match="no host trace .* is covered"):
        reach.edge(Sweep(5.0), LENGTHS)


def test_sweep_covered_to_its_end_fails():
    with pytest.raises(reach.ReachError, match="edge lies beyond the sweep"):
        reach.edge(Sweep(40.0), LENGTHS)


def test_sweep_of_one_length_fails():
    with pytest.raises(reach.ReachError, match="at least two"):
        reach.edge(Sweep(20.0), [0.3, 0.3])


# ------------------------------------------------------------------------------
# Host trace for a given loss
# ------------------------------------------------------------------------------
def test_host_for_loss_inverts_the_channel():
    nominal = reach.loss_db(channel.SECTIONS)
    host = reach.host_for_loss(nominal)
    assert host == pytest.approx(channel.SECTIONS[0].length, abs=2e-4)
    inside, beyond = (reach.host_for_loss(nominal + margin) for margin in (-1.0, +1.0))
    assert inside < host < beyond
    for length, target in ((inside, nominal - 1.0), (beyond, nominal + 1.0)):
        assert reach.loss_db(reach.with_host_trace(length)) == pytest.approx(target, abs=reach.LOSS_STEP)


def test_host_for_loss_below_the_bare_channel_fails():
    with pytest.raises(reach.ReachError, match="without host trace"):
        reach.host_for_loss(0.5)


# ------------------------------------------------------------------------------
# Level of the search and the receiver file
# ------------------------------------------------------------------------------
def test_search_level_is_the_logic_target():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    steps = int(re.search(r"TARGET_RESET\s*=\s*7'd(\d+)", text).group(1))
    assert reach.TARGET_STEPS == steps

    @dataclass
    class Slicers:
        slicer_lsb: float
    assert reach.logic_target(Slicers(-1.5e-3)) == pytest.approx(steps * 1.5e-3)


def test_missing_receiver_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no receiver could be read"):
        logic.load_receiver(tmp_path / "receiver.pkl")


def test_garbled_receiver_fails():
    with pytest.raises(logic.LogicError, match="no receiver could be read"):
        logic.load_receiver(CASES / "logic_receiver_garbled.pkl")


def test_receiver_cut_short_fails(tmp_path):
    path = tmp_path / "receiver.pkl"
    path.write_bytes(pickle.dumps({"corner": "tt", "freq": np.arange(64.0)})[:40])
    with pytest.raises(logic.LogicError, match="no receiver could be read"):
        logic.load_receiver(path)


def test_pickle_of_another_object_fails(tmp_path):
    path = tmp_path / "receiver.pkl"
    path.write_bytes(pickle.dumps({"corner": "tt"}))
    with pytest.raises(logic.LogicError, match="not a model.receiver.Receiver"):
        logic.load_receiver(path)


def test_reach_cases_without_their_file_fail(monkeypatch):
    sys.path.insert(0, str(ROOT / "tb"))
    import test_wickfin
    monkeypatch.delenv("WICKFIN_REACH", raising=False)
    with pytest.raises(RuntimeError, match="WICKFIN_REACH names no file"):
        test_wickfin.sections_of(test_wickfin.CASES["reach_inside"])
    assert test_wickfin.host_of(test_wickfin.CASES["beyond_reach"]) == 0.60


def test_reach_cases_take_their_host_from_the_file(monkeypatch, tmp_path):
    sys.path.insert(0, str(ROOT / "tb"))
    import test_wickfin
    path = tmp_path / "reach.json"
    path.write_text('{"cases": {"reach_inside": {"host_m": 0.4148, "loss_db": 24.54}, '
                    '"reach_beyond": {"host_m": 0.4539, "loss_db": 26.54}}}')
    monkeypatch.setenv("WICKFIN_REACH", str(path))
    sections = test_wickfin.sections_of(test_wickfin.CASES["reach_beyond"])
    assert sections[0].name == "host trace" and sections[0].length == 0.4539
    assert test_wickfin.host_of(test_wickfin.CASES["reach_inside"]) == 0.4148
    assert np.isclose(reach.loss_db(sections), 26.54, atol=0.01)


# ------------------------------------------------------------------------------
# Estimate at the logic's codes
# ------------------------------------------------------------------------------
def outcome_at(host, **codes):
    found = {"vga": 20, "ctle": 10, "tap": 5, "tap_sign": 1, "trim_d0": 0, "trim_d1": 0, "trim_e0": 36,
             "trim_e1": 36} | codes
    return {"codes": found, "host_m": host}


def test_estimate_at_the_codes_of_an_outcome():
    from test_model import receiver
    synthetic = receiver()
    nominal = logic.estimate_at(synthetic, outcome_at(None))
    assert nominal == pytest.approx(logic.estimate_at(synthetic, outcome_at(channel.SECTIONS[0].length)), abs=1e-6)
    assert logic.estimate_at(synthetic, outcome_at(0.60)) > nominal + 2
    garbled = outcome_at(None)
    del garbled["codes"]["tap_sign"]
    with pytest.raises(KeyError):
        logic.estimate_at(synthetic, garbled)
