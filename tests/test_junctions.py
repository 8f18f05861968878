# ------------------------------------------------------------------------------
# test_junctions.py        junction geometry written by the device symbols
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"

FIN_PITCH   = 27e-9
GATE_PITCH  = 54e-9
GATE_LENGTH = 20e-9


def expected(nfin, fingers):
    """(adej, asej, pdej, psej) for nfin fins and the given fingers, regions shared between fingers."""
    width = nfin * FIN_PITCH
    length = GATE_PITCH - GATE_LENGTH
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (drains * width * length, sources * width * length,
            drains * 2 * (width + length), sources * 2 * (width + length))


def devices():
    """(cell, name, parameters) of every BSIM-CMG instance in the built leaf netlists."""
    found = []
    for path in sorted(NETLISTS.glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.split("\n"):
            if re.match(r"^N\w*\s", line) and ("nmos_lvt" in line or "pmos_lvt" in line):
                words = dict(re.findall(r"(\w+)=(\S+)", line))
                found.append((path.stem, line.split()[0], words))
    return found


def test_known_devices():
    # a 1-fin, 1-finger device and the 8-fin, 40-finger CTLE input device
    assert expected(1, 1) == pytest.approx((918e-18, 918e-18, 122e-9, 122e-9))
    assert expected(8, 40) == pytest.approx((146880e-18, 154224e-18, 10000e-9, 10500e-9))
    assert expected(4, 3) == pytest.approx((2 * 3672e-18, 2 * 3672e-18, 2 * 284e-9, 2 * 284e-9))


def test_every_device_carries_its_junctions():
    found = devices()
    if not found:
        pytest.fail("no device in build/xschem; run make netlists")
    for cell, name, words in found:
        for key in ("adej", "asej", "pdej", "psej", "nfin", "nf"):
            assert key in words, f"{cell} {name} has no {key}"
        values = [float(words[key]) for key in ("adej", "asej", "pdej", "psej")]
        assert values == pytest.approx(expected(int(words["nfin"]), int(words["nf"])), rel=1e-9), f"{cell} {name}"
