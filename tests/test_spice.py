# ------------------------------------------------------------------------------
# test_spice.py            ngspice runner, log checks and raw files
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import spice  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"

# rc_step.sp: 0.7 V ramp over 10 ps into 1 kohm and 10 fF
V_STEP = 0.7
T_RISE = 10e-12
TAU    = 1e3 * 10e-15
R_LOAD = 1e3



@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    """Binary and ascii_path raw files of tests/cases/rc_step.sp, made afresh by ngspice."""
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"


def rc_response(time):
    slope = V_STEP / T_RISE
    ramp = slope * (time - TAU * (1 - np.exp(-time / TAU)))
    settle = V_STEP - slope * TAU * (np.exp(T_RISE / TAU) - 1) * np.exp(-time / TAU)
    return np.where(time <= T_RISE, ramp, settle)


# ------------------------------------------------------------------------------
# read_raw
# ------------------------------------------------------------------------------

def test_read_raw_binary(raw_files):
    binary_path, ascii_path = raw_files
    vectors = spice.read_raw(binary_path)
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]

    time = vectors["time"]
    assert time.size == 111
    assert time[0] == 0.0 and time[-1] == pytest.approx(50e-12, rel=1e-12, abs=0)
    assert np.all(np.diff(time) > 0)

    source = np.interp(time, [0, T_RISE], [0, V_STEP])
    assert vectors["v(in)"] == pytest.approx(source, abs=1e-9)
    assert np.max(np.abs(vectors["v(out)"] - rc_response(time))) < 3e-4
    assert vectors["v(out)"][-1] == pytest.approx(0.7 - 0.7 * (np.e - 1) * np.exp(-5), abs=1e-3)


def test_read_raw_branch_current_sign(raw_files):
    binary_path, ascii_path = raw_files
    # ngspice counts a source's current into its positive terminal, so the
    # source that charges the capacitor reads negative.
    vectors = spice.read_raw(binary_path)
    drawn = (vectors["v(in)"] - vectors["v(out)"]) / R_LOAD
    assert vectors["i(v1)"] == pytest.approx(-drawn, rel=1e-6, abs=1e-12)
    assert vectors["i(v1)"].min() < -100e-6


def test_read_raw_ascii_matches_binary(raw_files):
    binary_path, ascii_path = raw_files
    binary = spice.read_raw(binary_path)
    ascii_ = spice.read_raw(ascii_path)
    assert list(ascii_) == list(binary)
    for name in binary:
        assert ascii_[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-24)


@pytest.mark.parametrize("cut", [1, 3, 8])
def test_read_raw_truncated(tmp_path, cut, raw_files):
    binary_path, ascii_path = raw_files
    short = tmp_path / "short.raw"
    short.write_bytes(binary_path.read_bytes()[:-cut])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(short)


def test_read_raw_without_data_section(tmp_path, raw_files):
    binary_path, ascii_path = raw_files
    data = binary_path.read_bytes()
    head = tmp_path / "head.raw"
    head.write_bytes(data[:data.index(b"Binary:\n")])
    renamed = tmp_path / "renamed.raw"
    renamed.write_bytes(data.replace(b"Binary:\n", b"Bimary:\n"))
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    for path in (head, renamed, empty):
        with pytest.raises(spice.SimulationError):
            spice.read_raw(path)


@pytest.mark.parametrize("old, new", [(b"No. Points: 111", b"No. Dots: 111"),
                                      (b"No. Variables: 4", b"No. Variables: 5"),
                                      (b"No. Points: 111", b"No. Points: 0"),
                                      (b"No. Points: 111", b"No. Points: 112")])
def test_read_raw_garbled_header(tmp_path, old, new, raw_files):
    binary_path, ascii_path = raw_files
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(binary_path.read_bytes().replace(old, new, 1))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(garbled)


# ------------------------------------------------------------------------------
# check_log
# ------------------------------------------------------------------------------

CLEAN = """
Note: No compatibility mode selected!

Circuit: clean log

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: singular matrix:  check node a
Note: Starting dynamic gmin stepping

No. of Data Rows : 62

  Measurements for Transient Analysis

vend                =  6.779855e-01
bit_errors = 0
Total analysis time (seconds) = 0.000449002
ngspice-45 done
"""

FAILURES = {
    "error line":       "Error: no such vector as v(nonode).\n",
    "measure card":     "Error: measure  tcross  when(WHEN) : out of interval\n"
                        " .meas tran tcross when v(out)=2 failed!\n",
    "measure command":  " meas tran tbad when v(out)=5 failed!\n",
    "timestep":         "doAnalyses: TRAN:  Timestep too small; time = 1.23456e-10, timestep = 1.25e-22: "
                        "trouble with node \"xslice.n12\"\n",
    "aborted":          "tran simulation(s) aborted\n",
    "aborted run":      "run simulation(s) aborted\n",
}


def test_check_log_passes_a_clean_log():
    spice.check_log(CLEAN, 0)


def test_check_log_refuses_an_exit_code():
    with pytest.raises(spice.SimulationError):
        spice.check_log(CLEAN, 1)


@pytest.mark.parametrize("name", list(FAILURES))
def test_check_log_refuses_with_exit_code_zero(name):
    text = CLEAN.replace("ngspice-45 done", FAILURES[name] + "ngspice-45 done")
    with pytest.raises(spice.SimulationError):
        spice.check_log(text, 0)


def test_check_log_refuses_a_failed_measure_card_alone():
    text = CLEAN.replace("ngspice-45 done", " .meas tran tcross when v(out)=2 failed!\nngspice-45 done")
    with pytest.raises(spice.SimulationError):
        spice.check_log(text, 0)


MEASURES = """Measure probe
v1 in  0   pwl(0 0 10p 0.7)
r1 in  out 1k
c1 out 0   10f
.tran 0.5p 50p 0 0.5p
.meas tran vend find v(out) at=40p
{extra}
.end
"""


def test_failed_measure_exits_zero_and_is_refused(tmp_path):
    deck = tmp_path / "failed.sp"
    deck.write_text(MEASURES.format(extra=".meas tran tcross when v(out)=2"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert done.returncode == 0
    with pytest.raises(spice.SimulationError):
        spice.check_log(done.stdout, done.returncode)


def test_run_returns_the_log(tmp_path):
    found = spice.figures(spice.run(MEASURES.format(extra=""), tmp_path, "clean"))
    assert found["vend"] == pytest.approx(rc_response(np.array(40e-12))[()], abs=1e-3)
    assert (tmp_path / "clean.log").exists()


def test_run_refuses_a_failed_measure(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(MEASURES.format(extra=".meas tran tcross when v(out)=2"), tmp_path, "failed")


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures():
    text = "\n".join([
        "gain_db = 3.5",
        "  vend                =  6.779855e-01",
        "x=5",
        "tx = -1.2E-3",
        "half = .5",
        "ratio = +2.",
        "Total analysis time (seconds) = 0.000449002",
        "Maximum ngspice program size =   16.805 MB.",
        "No. of Data Rows : 62",
        "v(out) = 6.4e-01",
        "in                                           0",
        "vdd#branch = -1e-3",
        "Error: measure  tcross  when(WHEN) : out of interval",
    ])
    assert spice.figures(text) == {"gain_db": 3.5, "vend": 0.6779855, "x": 5.0, "tx": -1.2e-3, "half": 0.5,
                                   "ratio": 2.0}


def test_figures_of_nothing():
    assert spice.figures("") == {}
    assert spice.figures("ngspice-45 done\n") == {}


def test_figures_keep_measure_results_and_refuse_nan():
    text = "vavg = 5.58e-01 from= 0.0e+00 to= 1.0e-09\ngain_db = -2.5\nnoise here\n"
    assert spice.figures(text) == {"vavg": pytest.approx(0.558, abs=0), "gain_db": pytest.approx(-2.5, abs=0)}
    with pytest.raises(spice.SimulationError):
        spice.figures("gain_db = nan\n")


def test_corner_params_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "85.0")
    monkeypatch.setenv("SIGNOFF_WSCALE", "2")
    found = spice.corner_params("ss")
    assert found["process"] == "ss"
    assert found["vdd"] == pytest.approx(0.665, abs=0)
    assert found["temp"] == pytest.approx(85.0, abs=0)
    assert found["wscale"] == pytest.approx(2.0, abs=0)
    assert found["rscale"] == pytest.approx(1.2, abs=0)


def test_parse_changes():
    assert spice.parse_changes("wscale=2,vdd=0.7") == {"wscale": "2", "vdd": "0.7"}
    assert spice.parse_changes("") == {}
    for bad in ("wscale", "wscale=", "=2"):
        with pytest.raises(spice.SimulationError):
            spice.parse_changes(bad)


def test_corner_params_with_changes():
    found = spice.corner_params("ff", {"wscale": "2"})
    assert found["wscale"] == pytest.approx(2.0, abs=0)
    assert found["vdd"] == pytest.approx(0.735, abs=0)
    with pytest.raises(spice.SimulationError):
        spice.corner_params("nokit")


def test_printed_figures_read_back_exactly(capsys):
    found = {"eye_height_mv": 102.555, "errors": 0.0, "ber_log10": -30.9414, "clk_to_sample_ps": 2.55347e1}
    spice.print_figures(found)
    printed = capsys.readouterr().out
    assert printed.splitlines()[0] == "eye_height_mv = 102.555"
    assert spice.figures(printed) == pytest.approx(found, rel=1e-6)


def test_printing_a_figure_that_is_no_number_fails():
    with pytest.raises((TypeError, ValueError)):
        spice.print_figures({"eye_height_mv": "open"})


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

DECK = "title\n.param start_phase = 0\n.param swing = {0.1*start_phase}\nv1 a 0 {swing}\n"


def test_set_params_replaces_the_named_line():
    text = spice.set_params(DECK, {"start_phase": 1})
    assert ".param start_phase = 1\n" in text
    assert ".param start_phase = 0" not in text
    assert ".param swing = {0.1*start_phase}" in text


def test_set_params_leaves_text_alone_without_params():
    assert spice.set_params(DECK, {}) == DECK


@pytest.mark.parametrize("text", [DECK.replace(".param start_phase = 0\n", ""),
                                  DECK + ".param start_phase = 2\n"])
def test_set_params_refuses_a_missing_or_doubled_line(text):
    with pytest.raises(spice.SimulationError, match="start_phase"):
        spice.set_params(text, {"start_phase": 1})


CONTROL = ".control\nset codes = ( 0 1 2 )\nset flag = 1\nforeach code $codes\nend\n.endc\n"


def test_set_variables_writes_lists_and_words():
    text = spice.set_variables(CONTROL, {"codes": [4, 5], "flag": 0})
    assert "set codes = ( 4 5 )\n" in text
    assert "set flag = 0\n" in text
    assert spice.set_variables(CONTROL, {"codes": []}).count("set codes = (  )") == 1


@pytest.mark.parametrize("text", [CONTROL.replace("set flag = 1\n", ""), CONTROL + "set flag = 2\n"])
def test_set_variables_refuses_a_missing_or_doubled_line(text):
    with pytest.raises(spice.SimulationError, match="flag"):
        spice.set_variables(text, {"flag": 0})


# ------------------------------------------------------------------------------
# Deck cache
# ------------------------------------------------------------------------------
CACHED = ["cache_rc.raw", "cache_rc.txt"]


@pytest.fixture
def cache_case(tmp_path, monkeypatch):
    """Run folder with the cache case, its header and a model card of its own, and an empty cache."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("cache_load.spice", "cache_cap.spice"):
        shutil.copy(CASES / name, folder)
    card = tmp_path / "card.pm"
    card.write_text(".param cardscale = 1\n")
    (folder / "header.spice").write_text(f".include {card}\n.param vdd = 0.7\n")
    spice.spiceinit(folder)
    monkeypatch.setenv("WICKFIN_CACHE", str(tmp_path / "cache"))
    return folder, card, (CASES / "cache_rc.sp").read_text()


def count_runs(monkeypatch):
    """Runs of ngspice itself, counted while spice.simulate still runs them."""
    runs = []
    simulate = spice.simulate

    def counted(*args, **kwargs):
        runs.append(args[0])
        return simulate(*args, **kwargs)
    monkeypatch.setattr(spice, "simulate", counted)
    return runs


def entries(folder):
    return sorted(path for path in (folder / "entries").glob("*/*") if path.is_dir()) if folder.exists() else []


def test_key_follows_the_deck_and_every_included_level(cache_case):
    folder, card, text = cache_case
    first = spice.deck_key(text, folder)
    assert spice.deck_key(text, folder) == first
    assert spice.deck_key(text.replace("r1 in out 1k", "r1 in out 2k"), folder) != first

    level2 = folder / "cache_cap.spice"
    level2.write_text(level2.read_text().replace("10f", "20f"))
    second = spice.deck_key(text, folder)
    assert second != first

    card.write_text(".param cardscale = 2\n")
    third = spice.deck_key(text, folder)
    assert third not in (first, second)

    (folder / ".spiceinit").write_text((folder / ".spiceinit").read_text() + "set numdgt=8\n")
    assert spice.deck_key(text, folder) not in (first, second, third)


def test_key_ignores_comment_lines_of_included_files(cache_case):
    folder, _, text = cache_case
    first = spice.deck_key(text, folder)
    level1 = folder / "cache_load.spice"
    level1.write_text("* The cells of another bench\n" + level1.read_text())
    assert spice.deck_key(text, folder) == first
    level1.write_text(level1.read_text().replace("100k", "100.1k"))
    assert spice.deck_key(text, folder) != first


def test_key_refuses_a_missing_include(cache_case):
    folder, _, text = cache_case
    (folder / "cache_cap.spice").unlink()
    with pytest.raises(spice.SimulationError, match="cache_cap.spice"):
        spice.deck_key(text, folder)


def test_hit_restores_outputs_and_log_byte_for_byte(cache_case, monkeypatch):
    folder, _, text = cache_case
    runs = count_runs(monkeypatch)
    stdout = spice.run(text, folder, "cache_rc", outputs=CACHED)
    written = {name: (folder / name).read_bytes() for name in CACHED + ["cache_rc.log"]}
    # 0.7 V ramp into 1 kohm against 100 kohm and 10 fF: 0.6931 V through 990 ohm, tau 9.9 ps
    assert spice.figures(stdout)["vend"] == pytest.approx(0.67199, abs=1e-4)
    for name in written:
        (folder / name).unlink()

    assert spice.run(text, folder, "cache_rc", outputs=CACHED) == stdout
    assert len(runs) == 1
    assert {name: (folder / name).read_bytes() for name in written} == written

    (folder / "cache_cap.spice").write_text("c1 out 0 20f\n")
    spice.run(text, folder, "cache_rc", outputs=CACHED)
    assert len(runs) == 2


@pytest.mark.parametrize("damage", ["changed", "missing file", "missing manifest", "garbled manifest"])
def test_damaged_entry_is_a_miss(cache_case, monkeypatch, damage):
    folder, _, text = cache_case
    runs = count_runs(monkeypatch)
    spice.run(text, folder, "cache_rc", outputs=CACHED)
    entry, = entries(Path(os.environ["WICKFIN_CACHE"]))
    raw = entry / "files" / "cache_rc.raw"
    if damage == "changed":
        raw.write_bytes(raw.read_bytes()[:-8] + bytes(8))
    elif damage == "missing file":
        raw.unlink()
    elif damage == "missing manifest":
        (entry / "manifest.json").unlink()
    else:
        (entry / "manifest.json").write_text('{"files": ')
    spice.run(text, folder, "cache_rc", outputs=CACHED)
    assert len(runs) == 2
    spice.run(text, folder, "cache_rc", outputs=CACHED)
    assert len(runs) == 2


def test_failed_deck_is_not_stored(cache_case, monkeypatch):
    folder, _, text = cache_case
    runs = count_runs(monkeypatch)
    failing = text.replace("meas tran vend find v(out) at=40p", "meas tran vend when v(out)=2")
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run(failing, folder, "cache_rc", outputs=CACHED)
    assert len(runs) == 2
    assert entries(Path(os.environ["WICKFIN_CACHE"])) == []


def test_declared_outputs_must_be_written(cache_case, monkeypatch):
    folder, _, text = cache_case
    line = 'echo "vend_again = $&vend" > cache_rc.txt'
    skipped = text.replace(line, f"if 1 = 0\n  {line}\nend")
    with pytest.raises(spice.SimulationError, match="no line of the deck"):
        spice.run(text, folder, "cache_rc", outputs=CACHED + ["other.raw"])
    with pytest.raises(spice.SimulationError, match="did not write"):
        spice.run(skipped, folder, "cache_rc", outputs=CACHED)
    assert entries(Path(os.environ["WICKFIN_CACHE"])) == []
    monkeypatch.delenv("WICKFIN_CACHE")
    with pytest.raises(spice.SimulationError, match="did not write"):
        spice.run(skipped, folder, "cache_rc", outputs=CACHED)


def test_without_a_cache_folder_every_run_simulates(cache_case, monkeypatch):
    folder, _, text = cache_case
    monkeypatch.delenv("WICKFIN_CACHE")
    runs = count_runs(monkeypatch)
    for _ in range(2):
        spice.run(text, folder, "cache_rc", outputs=CACHED)
    assert len(runs) == 2
    monkeypatch.setenv("WICKFIN_CACHE", "build/cache")
    with pytest.raises(spice.SimulationError, match="absolute"):
        spice.run(text, folder, "cache_rc", outputs=CACHED)


def test_held_deck_is_passed_over_without_waiting(cache_case):
    folder, _, text = cache_case
    store = Path(os.environ["WICKFIN_CACHE"])
    with spice.deck_lock(store, spice.deck_key(text, folder)) as held:
        assert held
        assert spice.run(text, folder, "cache_rc", outputs=CACHED, wait=False) is None
    assert spice.run(text, folder, "cache_rc", outputs=CACHED, wait=False) is not None


CONCURRENT = """
import sys
sys.path.insert(0, {benches!r})
from wickfin import spice
print(spice.figures(spice.run(open({deck!r}).read(), sys.argv[1], "cache_rc", outputs={outputs!r}))["vend"])
"""


def test_two_processes_run_one_deck_once(cache_case, tmp_path):
    folder, _, _ = cache_case
    second = tmp_path / "second"
    shutil.copytree(folder, second)

    # ngspice behind a wrapper that counts its batch runs and holds each one a second
    tools = tmp_path / "tools"
    tools.mkdir()
    count = tmp_path / "runs.txt"
    wrapper = tools / "ngspice"
    wrapper.write_text(f'#!/bin/sh\n[ "$1" = -b ] && echo run >> {count} && sleep 1\nexec {shutil.which("ngspice")} "$@"\n')
    wrapper.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")

    script = CONCURRENT.format(benches=str(Path(spice.__file__).parents[1]), deck=str(CASES / "cache_rc.sp"),
                               outputs=CACHED)
    started = [subprocess.Popen([sys.executable, "-c", script, str(place)], env=environment, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE) for place in (folder, second)]
    results = [job.communicate(timeout=120) for job in started]
    assert [job.returncode for job in started] == [0, 0], results
    assert results[0][0] == results[1][0]
    assert count.read_text().split() == ["run"]
    for name in CACHED:
        assert (folder / name).read_bytes() == (second / name).read_bytes()


def test_deck_that_writes_only_its_log(cache_case, monkeypatch):
    folder, _, text = cache_case
    quiet = text.replace("write cache_rc.raw v(in) v(out)\n", "").replace(
        'echo "vend_again = $&vend" > cache_rc.txt', 'echo "vend_again = $&vend"')
    runs = count_runs(monkeypatch)
    first = spice.run(quiet, folder, "quiet", outputs=[])
    (folder / "quiet.log").unlink()
    assert spice.run(quiet, folder, "quiet", outputs=[]) == first
    assert len(runs) == 1
    assert "vend_again" in (folder / "quiet.log").read_text()
    with pytest.raises(spice.SimulationError, match="declares no output"):
        spice.run(text, folder, "cache_rc", outputs=[])
