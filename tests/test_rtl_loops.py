# ------------------------------------------------------------------------------
# test_rtl_loops.py        calibration and adaptation loops in Icarus
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "wickfin_pkg.sv"
UNITS = ROOT / "tb" / "units"

# The runner hands this sys.path to the simulator's Python as PYTHONPATH
sys.path.insert(0, str(UNITS))

# cocotb cases in each module's file, so that a case that never ran shows
CASES = {"offset_cal": 7, "lms": 11, "ctle_sweep": 9, "sequencer": 8}


def run_loop(tmp_path, module):
    """Build one loop module alone and run its cocotb cases from tb/units."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    source = RTL / f"{module}.sv"
    cases = UNITS / f"test_{module}.py"
    for path in (source, cases, UNITS / "loop_slices.py"):
        if not path.is_file():
            pytest.fail(f"missing file: {path}")

    runner = get_runner("icarus")
    runner.build(sources=[PACKAGE, source], hdl_toplevel=module, build_args=["-g2012"], build_dir=tmp_path / "build",
                 timescale=("1ps", "1ps"), always=True)
    results = runner.test(test_module=f"test_{module}", hdl_toplevel=module, build_dir=tmp_path / "build",
                          test_dir=tmp_path / "test")
    tests, failed = get_results(results)
    assert tests == CASES[module], f"{tests} cocotb cases ran for {module}, {CASES[module]} expected"
    assert failed == 0, f"{failed} of {tests} cocotb cases failed for {module}"


def test_offset_cal(tmp_path):
    run_loop(tmp_path, "offset_cal")


def test_lms(tmp_path):
    run_loop(tmp_path, "lms")


def test_ctle_sweep(tmp_path):
    run_loop(tmp_path, "ctle_sweep")


def test_sequencer(tmp_path):
    run_loop(tmp_path, "sequencer")
