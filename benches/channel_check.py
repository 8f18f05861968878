#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_check.py         SPICE channel against the model, pulse response
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import channel  # noqa: E402
from wickfin import spice  # noqa: E402

START = 100e-12
STEP  = 1e-12
STOP  = 20e-9

DECK = """Wickfin channel pulse response against the model
.include $ROOT/spice/channel.sp

* victim driven, both aggressors quiet
vsp sp 0 PULSE(0  1 {start} {edge} {edge} {flat} 1)
vsn sn 0 PULSE(0 -1 {start} {edge} {edge} {flat} 1)
rsp sp vp 50
rsn sn vn 50
ra1p a1p 0 50
ra1n a1n 0 50
ra2p a2p 0 50
ra2n a2n 0 50
rlp rp 0 50
rln rn 0 50
xch vp vn rp rn a1p a1n a2p a2n channel

.tran {step} {stop} 0 {step}
.control
set filetype=binary
run
write pulse.raw v(rp) v(rn)
quit
.endc
.end
"""


def spice_pulse(folder):
    """Time and v(rp) - v(rn) of the channel view for one unit pulse."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    raw = folder / "pulse.raw"
    raw.unlink(missing_ok=True)
    deck = DECK.format(start=START, edge=channel.EDGE, flat=channel.UI - channel.EDGE,
                       step=STEP, stop=STOP)
    spice.run(deck, folder, "channel_pulse", timeout=600)
    return pulse_from_raw(raw)


def pulse_from_raw(path):
    vectors = spice.read_raw(path)
    for name in ("time", "v(rp)", "v(rn)"):
        if name not in vectors:
            raise spice.SimulationError(f"{path}: no vector {name}")
    time = np.real(vectors["time"])
    if time[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"{path}: run ends at {time[-1]:.4g} s, short of {STOP:.4g} s")
    return time, np.real(vectors["v(rp)"] - vectors["v(rn)"])


def pulse_error(time, voltage):
    """Worst difference from the model's pulse over the record, percent of its peak.

    No delay is aligned: both responses start from the same source instant.
    """
    model_time, model_voltage = channel.victim_pulse(start=START, step=STEP)
    expected = np.interp(time, model_time, model_voltage)
    return 100 * np.max(np.abs(voltage - expected)) / np.max(np.abs(model_voltage))


def check(folder):
    return pulse_error(*spice_pulse(folder))


def main():
    parser = argparse.ArgumentParser(description="Compare the channel view's pulse response with the model.")
    parser.add_argument("--dir", default=str(ROOT / "build" / "run" / "channel_check"))
    args = parser.parse_args()
    try:
        error = check(args.dir)
    except spice.SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"channel_pulse_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
