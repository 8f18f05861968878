# ------------------------------------------------------------------------------
# test_logic_bench.py      logic bench plumbing around cocotb
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from wickfin import logic  # noqa: E402

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="nominal" classname="test_wickfin" file="tb/test_wickfin.py" lineno="1" time="1" />
    <testcase name="beyond_reach" classname="test_wickfin" file="tb/test_wickfin.py" lineno="2" time="1">
      <failure message="ended in READY" />
    </testcase>
    <testcase name="prbs31" classname="test_wickfin" file="tb/test_wickfin.py" lineno="3" time="1">
      <error message="crashed" />
    </testcase>
  </testsuite>
</testsuites>
"""


def test_results_split_passed_from_failed_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed, failed = logic.test_results(path)
    assert passed == ["nominal"]
    assert failed == ["beyond_reach", "prbs31"]


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic.LogicError, match="no readable results"):
        logic.test_results(path)


def test_test_filter_takes_whole_names_only():
    pattern = r"\.(" + "|".join(re.escape(name) for name in ["beyond_reach", "nominal"]) + r")$"
    assert re.search(pattern, "test_wickfin.beyond_reach")
    assert re.search(pattern, "test_wickfin.nominal")
    assert not re.search(pattern, "test_wickfin.far_beyond_reach")
    assert not re.search(pattern, "test_wickfin.nominal_seed2")


def test_codes_of_an_outcome_are_integers_and_complete():
    outcome = {"codes": {"vga": 20, "ctle": 13, "tap": 14, "tap_sign": 0, "trim_d0": 1, "trim_d1": -2,
                         "trim_e0": 37, "trim_e1": 35}}
    codes = logic.codes_of(outcome)
    assert codes == {"vga": 20, "ctle": 13, "tap": 14, "tap_sign": 0, "trim_d0": 1, "trim_d1": -2,
                     "trim_e0": 37, "trim_e1": 35}
    del outcome["codes"]["trim_e1"]
    with pytest.raises(KeyError):
        logic.codes_of(outcome)


def test_sources_list_the_logic_and_the_bench_top():
    names = [path.name for path in logic.sources()]
    assert "wickfin_logic.sv" in names
    assert names[-2:] == ["slice_clocks.sv", "tb_top.sv"]


def test_bench_groups_hold_every_case_once():
    sys.path.insert(0, str(ROOT / "tb"))
    import test_wickfin
    from logic import GROUPS  # benches/logic.py
    names = [name for group in GROUPS for name in group]
    assert len(names) == len(set(names))
    cases = set(test_wickfin.CASES) - {"train_at_corner"}
    assert set(names) == cases | {logic.RESET}
