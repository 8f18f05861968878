# ------------------------------------------------------------------------------
# layers_breach.py         model module that reaches into the benches
# ------------------------------------------------------------------------------
import importlib
import subprocess
import sys
from pathlib import Path

import wickfin
from wickfin import spice
import benches.lane
from blocks import measure_beside
from .stimulus import UI

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.append(str(BENCHES))
for entry in (str(ROOT), str(ROOT / "benches")):
    sys.path.insert(0, entry)

measure = importlib.import_module("wickfin.measure")


def simulate(deck):
    subprocess.run(["ngspice", "-b", deck], check=True)
    return subprocess.run("/usr/bin/ngspice -b " + deck, shell=True)
