# ------------------------------------------------------------------------------
# test_fault_patches.py     fault patches apply to the committed sources
# ------------------------------------------------------------------------------
import shutil
import subprocess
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

