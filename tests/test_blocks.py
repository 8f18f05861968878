# ------------------------------------------------------------------------------
# test_blocks.py           merging the runs of one block deck
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1])]
import blocks  # noqa: E402
from wickfin import spice  # noqa: E402

EARLY = {"setup_margin_ps": 70.0, "hold_margin_ps": 55.0, "latch_small_ps": 36.0, "map_errors": 0,
         "beats_checked": 9, "clk_edge_ps": 7.3}
LATE  = {"setup_margin_ps": 74.0, "hold_margin_ps": 51.0, "latch_small_ps": 39.0, "map_errors": 2,
         "beats_checked": 9, "clk_edge_ps": 8.0}
RULES = {"setup_margin_ps": min, "hold_margin_ps": min, "latch_small_ps": max, "map_errors": sum,
         "beats_checked": sum}


@pytest.mark.parametrize("runs", [[EARLY, LATE], [LATE, EARLY]])
def test_merge_takes_the_worst_in_either_order(runs):
    merged = blocks.merge_runs(runs, RULES)
    assert merged["setup_margin_ps"] == 70.0
    assert merged["hold_margin_ps"] == 51.0
    assert merged["latch_small_ps"] == 39.0
    assert merged["map_errors"] == 2
    assert merged["beats_checked"] == 18


def test_merge_keeps_other_figures_of_the_first_run():
    assert blocks.merge_runs([EARLY, LATE], RULES)["clk_edge_ps"] == 7.3
    assert blocks.merge_runs([LATE, EARLY], RULES)["clk_edge_ps"] == 8.0


def test_merge_refuses_a_figure_missing_from_one_run():
    late = dict(LATE)
    late.pop("hold_margin_ps")
    with pytest.raises(spice.SimulationError, match="hold_margin_ps"):
        blocks.merge_runs([EARLY, late], RULES)


def test_merge_refuses_no_runs():
    with pytest.raises(spice.SimulationError):
        blocks.merge_runs([], RULES)


def test_the_demux_rules_cover_its_margins():
    for name in ("setup_margin_ps", "hold_margin_ps", "word_hold_ps", "word_setup_ps", "map_errors",
                 "beats_checked"):
        assert name in blocks.MERGE
    assert blocks.MERGE["setup_margin_ps"] is min and blocks.MERGE["map_errors"] is sum


def test_decks_run_side_by_side_keep_every_figure_and_failure(monkeypatch):
    printed = {"frontend": {"gain_db": 3.0}, "summer": {"tap_lsb_mv": 2.0, "gain_db": 4.0}, "slicer": {"trim_lsb_mv": 1.5}}

    def figures(name, corner, folder, changes):
        if name == "clk_to_sample":
            raise spice.SimulationError("no crossing")
        return printed[name]
    monkeypatch.setattr(blocks, "deck_figures", figures)
    monkeypatch.setattr(blocks, "row_figures", lambda: {"gain_db"})
    found, failures = blocks.run_decks(["frontend", "summer", "slicer", "clk_to_sample"], "tt", "unused", {})
    assert found == {"tap_lsb_mv": 2.0, "trim_lsb_mv": 1.5}
    assert sorted(failures) == ["clk_to_sample: no crossing", "figure gain_db is printed by two decks"]
