# ------------------------------------------------------------------------------
# test_rtl.py              logic units in Icarus, lint and synthesis
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "wickfin_pkg.sv"
TB = ROOT / "tb"
UNITS = TB / "units"
TOP = "wickfin_logic"
TIME_LIMIT_S = 600

# The runner hands this sys.path to the simulator's Python as PYTHONPATH
sys.path.insert(0, str(UNITS))

# Flop types without an asynchronous reset, and latches, after synth
UNRESET = ("t:$_DFF_P_ t:$_DFF_N_ t:$_DFFE_PP_ t:$_DFFE_PN_ t:$_DFFE_NP_ t:$_DFFE_NN_ "
           "t:$_SDFF_* t:$_SDFFE_* t:$_SDFFCE_* t:$_DLATCH_*")


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")


def sources():
    files = sorted(RTL.glob("*.sv"), key=lambda path: (path != PACKAGE, path.name))
    if not any(path.stem == TOP for path in files):
        pytest.fail(f"no {TOP}.sv in {RTL}")
    return files


def run_unit(tmp_path, module, toplevel=None, files=None):
    """Build a module of rtl/ (alone unless files are given) and run its cocotb cases from tb/units."""
    require("iverilog", "vvp")
    toplevel = toplevel or module
    files = files or [PACKAGE, RTL / f"{module}.sv"]
    cases = UNITS / f"test_{module}.py"
    for path in (*files, cases):
        if not path.is_file():
            pytest.fail(f"missing file: {path}")

    runner = get_runner("icarus")
    runner.build(sources=files, hdl_toplevel=toplevel, build_args=["-g2012"], build_dir=tmp_path / "build",
                 timescale=("1ps", "1ps"), always=True)
    results = runner.test(test_module=f"test_{module}", hdl_toplevel=toplevel, build_dir=tmp_path / "build",
                          test_dir=tmp_path / "test")
    tests, failed = get_results(results)
    assert tests > 0, f"no cocotb case ran for {module}"
    assert failed == 0, f"{failed} of {tests} cocotb cases failed for {module}"


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
def test_reset_sync(tmp_path):
    run_unit(tmp_path, "reset_sync")


def test_gearbox(tmp_path):
    run_unit(tmp_path, "gearbox")


def test_prbs_check(tmp_path):
    run_unit(tmp_path, "prbs_check")


def test_regs(tmp_path):
    run_unit(tmp_path, "regs")


# ------------------------------------------------------------------------------
# Whole logic
# ------------------------------------------------------------------------------
def test_wickfin_logic(tmp_path):
    run_unit(tmp_path, "wickfin_logic", toplevel="tb_top",
             files=[*sources(), TB / "slice_clocks.sv", TB / "tb_top.sv"])


def test_lint():
    require("verilator")
    command = ["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, sources())]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    assert result.returncode == 0, result.stdout + result.stderr


def test_synthesis(tmp_path):
    require("yosys")
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files} --top {TOP}; synth -top {TOP}; check -assert; "
              f"select -assert-none {UNRESET}; stat")
    log = tmp_path / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIME_LIMIT_S)
    assert result.returncode == 0, result.stdout + result.stderr + log.read_text()[-4000:]
    assert "Found and reported 0 problems" in log.read_text()
