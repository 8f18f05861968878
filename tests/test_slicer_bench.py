# ------------------------------------------------------------------------------
# test_slicer_bench.py     slicer bench retries and common modes
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import slicer_offset  # noqa: E402
from wickfin import spice  # noqa: E402


class Session:
    """Answers tran commands in turn: a stall raises as the real session does, a number is the difference."""

    name = "fake"

    def __init__(self, answers):
        self.answers = list(answers)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if not text.strip().endswith("destroy all") or "tran" not in text:
            return ""
        answer = self.answers.pop(0)
        if answer == "stall":
            raise spice.SimulationError("fake: doAnalyses: TRAN:  Timestep too small; time = 8.5e-11")
        if answer == "broken":
            raise spice.SimulationError("fake: Error: unknown subckt")
        return f"difference {answer} {slicer_offset.seconds(slicer_offset.DECISION_AT):.6e}\n"


def steps(session):
    return [line.split()[4] for text in session.commands for line in text.split("\n") if line.startswith("tran")]


def test_a_stalled_trial_runs_again_with_a_quarter_of_the_step():
    session = Session(["stall", "0.25"])
    slicer = slicer_offset.Slicer(session, 0.7)
    assert slicer.decide(3) is True
    assert steps(session) == [slicer_offset.MAXIMUM_STEP, slicer_offset.RETRY_STEP]
    assert slicer_offset.seconds(slicer_offset.RETRY_STEP) * 4 == slicer_offset.seconds(slicer_offset.MAXIMUM_STEP)


def test_a_second_stall_or_another_error_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        slicer_offset.Slicer(Session(["stall", "stall"]), 0.7).decide(0)
    session = Session(["broken", "0.1"])
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        slicer_offset.Slicer(session, 0.7).decide(0)
    assert steps(session) == [slicer_offset.MAXIMUM_STEP]


def test_the_sign_of_the_difference_is_the_decision():
    slicer = slicer_offset.Slicer(Session(["-0.3", "0.3"]), 0.7)
    assert slicer.decide(0, -0.01) is False
    assert slicer.decide(0, 0.01) is True


def test_the_input_sits_on_the_slicer_common_mode():
    session = Session(["0.2", "0.2"])
    for common in slicer_offset.COMMON_MODES:
        slicer_offset.Slicer(session, 0.7, common).decide(0, 0.01)
    levels = [float(line.split("=")[1]) for text in session.commands for line in text.split("\n")
              if line.startswith("alter vin")]
    low, high = min(slicer_offset.COMMON_MODES), max(slicer_offset.COMMON_MODES)
    assert levels == pytest.approx([low + 0.005, low - 0.005, high + 0.005, high - 0.005])


def test_the_common_modes_span_the_summer_window():
    assert min(slicer_offset.COMMON_MODES) == pytest.approx(0.47)
    assert max(slicer_offset.COMMON_MODES) == pytest.approx(0.53)
    assert slicer_offset.end_name(0.47) == "cm_low" and slicer_offset.end_name(0.53) == "cm_high"


class MapSession(Session):
    """Records the wire scales set; nominal builds it in place of an ngspice session."""

    def __init__(self, folder, name, deck_text):
        super().__init__([])
        self.scales = []

    def command(self, text):
        if text.startswith("alterparam wscale"):
            self.scales.append(float(text.split("=")[1].split()[0]))
        return ""

    def close(self):
        pass


@pytest.mark.parametrize("common", [0.47, 0.53])
def test_the_full_map_runs_at_doubled_wires_and_the_corner_wires_get_end_codes(monkeypatch, common):
    monkeypatch.setattr(slicer_offset, "Session", MapSession)
    monkeypatch.setattr(slicer_offset, "step_map", lambda slicer: ("map", slicer.session.scales[-1]))
    monkeypatch.setattr(slicer_offset, "end_codes", lambda slicer: ("ends", slicer.session.scales[-1]))
    table, _ = slicer_offset.nominal("unused", "cells.spice", 1.0, 0.7, common)
    assert table == {2.0: ("map", 2.0), 1.0: ("ends", 1.0)}


def test_doubled_corner_wires_run_one_full_map(monkeypatch):
    monkeypatch.setattr(slicer_offset, "Session", MapSession)
    monkeypatch.setattr(slicer_offset, "step_map", lambda slicer: "map")
    monkeypatch.setattr(slicer_offset, "end_codes", lambda slicer: "ends")
    assert slicer_offset.nominal("unused", "cells.spice", 2.0, 0.7, 0.53)[0] == {2.0: "map"}
