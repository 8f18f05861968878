# ------------------------------------------------------------------------------
# test_fault_patches.py     fault patches apply to the committed sources
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_and_says_it_is_a_test_bug(patch, tmp_path):
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")
    targets = [line.split()[1][2:] for line in text.splitlines() if line.startswith("+++ b/")]
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout


def test_interpolator_fault_patch_is_current(tmp_path):
    """The committed patch equals what its generator writes from the committed sheet."""
    committed = (ROOT / "tests" / "faults" / "pi_unit_shared_column.patch").read_text()
    script = ROOT / "tests" / "faults" / "gen_pi_unit_shared_column.py"
    copy = tmp_path / "tests" / "faults"
    copy.mkdir(parents=True)
    shutil.copy(script, copy)
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "phase_interp.sch", tmp_path / "xschem")
    subprocess.run([sys.executable, str(copy / script.name)], check=True)
    assert (copy / "pi_unit_shared_column.patch").read_text() == committed


def test_interpolator_fault_generator_refuses_a_sheet_without_the_gate(tmp_path):
    script = ROOT / "tests" / "faults" / "gen_pi_unit_shared_column.py"
    copy = tmp_path / "tests" / "faults"
    copy.mkdir(parents=True)
    shutil.copy(script, copy)
    (tmp_path / "xschem").mkdir()
    sheet = (ROOT / "xschem" / "phase_interp.sch").read_text().replace("lab=column5}", "lab=column6}")
    (tmp_path / "xschem" / "phase_interp.sch").write_text(sheet)
    result = subprocess.run([sys.executable, str(copy / script.name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (copy / "pi_unit_shared_column.patch").exists()
