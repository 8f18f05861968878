# ------------------------------------------------------------------------------
# layers_clean.py          model module that only names the benches
# ------------------------------------------------------------------------------
"""Eye of the lane, as benches/wickfin/lane.py takes it from ngspice."""
import sys
from pathlib import Path

# from wickfin import lane
# sys.path.insert(0, str(ROOT / "benches"))
from model import channel, stimulus

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "ami"
NOTE = "the transistor eye comes from benches/lane.py"
if str(SOURCES) not in sys.path:
    sys.path.insert(0, str(SOURCES))


def lane_eye(wave):
    """Taken as on the transistor lane in benches/lane.py, which runs ngspice -b."""
    print("ngspice runs in the benches", NOTE)
    return channel, stimulus, wave
