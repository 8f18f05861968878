# ------------------------------------------------------------------------------
# logic.py                 wickfin_logic in Icarus against the link model
# ------------------------------------------------------------------------------
import json
import pickle
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

ROOT   = spice.ROOT
RTL    = ROOT / "rtl"
TB     = ROOT / "tb"
TOP    = "tb_top"
MODULE = "test_wickfin"
TRAIN  = "train_at_corner"
RESET  = "reset_unknowns"
PACKAGE = "wickfin_pkg"

# Reach search for the cases at its edge
REACH_LENGTHS = np.round(np.arange(0.10, 0.801, 0.10), 3)     # m of host trace
REACH_MARGIN  = 1.0                                          # dB of Nyquist loss either side of the edge
REACH_CASES   = {"reach_inside": -REACH_MARGIN, "reach_beyond": +REACH_MARGIN}

for path in (str(TB), str(ROOT), str(ROOT / "benches")):
    if path not in sys.path:
        sys.path.insert(0, path)

from model import channel, link, reach, stateye  # noqa: E402
from model.receiver import Receiver  # noqa: E402


class LogicError(RuntimeError):
    pass


def sources():
    # the package ahead of the modules that import it
    rtl = sorted(RTL.glob("*.sv"), key=lambda path: (path.stem != PACKAGE, path.name))
    if not rtl:
        raise LogicError("rtl/ holds no SystemVerilog")
    bench = [TB / "slice_clocks.sv", TB / "tb_top.sv"]
    for path in bench:
        if not path.is_file():
            raise LogicError(f"{path.relative_to(ROOT)} is missing")
    return rtl + bench


def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder):
    """Compile the logic and its bench top into folder/sim_build; returns that folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = folder / "sim_build"
    try:
        runner().build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, build_args=["-g2012"],
                       timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, RuntimeError, ValueError) as error:
        raise LogicError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from error
    return build_dir


def save_receiver(receiver, folder):
    path = Path(folder) / "receiver.pkl"
    with open(path, "wb") as handle:
        pickle.dump(receiver, handle)
    return path


def load_receiver(path):
    """A receiver pickled by save_receiver."""
    try:
        with open(path, "rb") as handle:
            receiver = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, IndexError, ValueError) as error:
        raise LogicError(f"no receiver could be read from {path}: {error}") from error
    if not isinstance(receiver, Receiver):
        raise LogicError(f"{path} holds a {type(receiver).__name__}, not a model.receiver.Receiver")
    return receiver


def reach_edge(receiver, folder, lengths=REACH_LENGTHS):
    """The model's reach and the channels either side of it, written to folder/reach.json for the cases."""
    try:
        edge = reach.edge(lambda length: reach.point(receiver, length), lengths)
        channels = {}
        for name, margin in REACH_CASES.items():
            host = reach.host_for_loss(edge.reach_db + margin)
            channels[name] = {"host_m": host, "loss_db": reach.loss_db(reach.with_host_trace(host))}
    except reach.ReachError as error:
        raise LogicError(f"reach at {receiver.corner}: {error}") from error
    found = edge.covered.found
    result = {"corner": receiver.corner, "reach_db": edge.reach_db, "reach_host_m": edge.covered.length,
              "beyond_db": edge.beyond.loss_db, "beyond_host_m": edge.beyond.length,
              "codes": {"vga": found.vga, "ctle": found.ctle, "tap": found.tap, "tap_sign": found.tap_sign},
              "log10_ber": edge.covered.estimate.log10_ber, "cases": channels,
              "points": [{"host_m": item.length, "loss_db": item.loss_db, "covered": item.covered}
                         for item in edge.points]}
    path = Path(folder) / "reach.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return result, path


def estimate_at(receiver, outcome):
    """Estimated log10 BER of the model at the codes and on the channel of a case outcome."""
    codes = codes_of(outcome)
    host = outcome.get("host_m")
    sections = channel.SECTIONS if host is None else reach.with_host_trace(host)
    found = link.place(receiver, link.Codes(codes["vga"], codes["ctle"], codes["tap"], codes["tap_sign"]), sections)
    return stateye.estimate(receiver, found, sections).log10_ber


def test_results(path):
    """(passed, failed) test names from a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"cocotb wrote no readable results at {path}: {error}") from error
    passed, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name", "")
        (failed if case.find("failure") is not None or case.find("error") is not None else passed).append(name)
    return passed, failed


def run_tests(build_dir, folder, receiver_path, names, reach_path=None):
    """Run the named tests in one Icarus process in folder; returns (passed, failed, results by case)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pattern = r"\.(" + "|".join(re.escape(name) for name in names) + r")$"
    environment = {"WICKFIN_RECEIVER": str(Path(receiver_path).resolve()), "WICKFIN_RESULTS": str(folder)}
    if reach_path is not None:
        environment["WICKFIN_REACH"] = str(Path(reach_path).resolve())
    try:
        results = runner().test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                build_dir=build_dir, test_dir=folder,
                                test_filter=pattern, extra_env=environment, log_file=folder / "sim.log",
                                timescale=("1ps", "1ps"))
    except SystemExit as error:
        raise LogicError(f"the simulation of {', '.join(names)} ended with {error.code}; see {folder / 'sim.log'}")
    passed, failed = test_results(results)
    missing = set(names) - set(passed) - set(failed)
    if missing:
        raise LogicError(f"tests {', '.join(sorted(missing))} did not run; see {folder / 'sim.log'}")
    outcomes = {}
    for name in names:
        path = folder / f"{name}.json"
        if path.is_file():
            outcomes[name] = json.loads(path.read_text())
    return passed, failed, outcomes


def run_groups(build_dir, folder, receiver_path, groups, reach_path=None, workers=None):
    """Each group of tests in its own Icarus process, workers of them side by side (all by default)."""
    def timed(index, names):
        begin = time.monotonic()
        result = run_tests(build_dir, Path(folder) / f"group{index}", receiver_path, names, reach_path)
        print(f"logic group{index}: {len(names)} cases in {time.monotonic() - begin:.1f} s", file=sys.stderr)
        return result

    with ThreadPoolExecutor(max_workers=workers or len(groups)) as pool:
        jobs = [pool.submit(timed, index, names) for index, names in enumerate(groups) if names]
        passed, failed, outcomes = [], [], {}
        for job in jobs:
            group_passed, group_failed, group_outcomes = job.result()
            passed += group_passed
            failed += group_failed
            outcomes |= group_outcomes
    return passed, failed, outcomes


def train(receiver, folder):
    """The logic trained on the model of receiver; returns the outcome of the training case.

    Raises LogicError unless training ended in READY with every check met.
    """
    folder = Path(folder)
    build_dir = build(folder)
    receiver_path = save_receiver(receiver, folder)
    passed, failed, outcomes = run_tests(build_dir, folder / "train", receiver_path, [TRAIN])
    outcome = outcomes.get(TRAIN)
    if outcome is None:
        raise LogicError("the training case wrote no outcome")
    if failed:
        raise LogicError(f"training at {receiver.corner} failed: {'; '.join(outcome.get('failures', []))}")
    return outcome


def codes_of(outcome):
    """The slice codes the logic found, from a training outcome."""
    codes = outcome["codes"]
    return {name: int(codes[name]) for name in ("vga", "ctle", "tap", "tap_sign",
                                                "trim_d0", "trim_d1", "trim_e0", "trim_e1")}
