# ------------------------------------------------------------------------------
# test_generated_sheets.py  committed interpolator sheets match their generator
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["phase_interp.sch", "phase_interp.sym", "pi_retime.sch", "pi_retime.sym"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheets")
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_phase_interp.py"), "--dir", str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", FILES)
def test_committed_sheet_is_the_generator_output(written, name):
    assert (written / name).read_text() == (ROOT / "xschem" / name).read_text()
