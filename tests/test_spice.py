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
# Expected outputs
# ------------------------------------------------------------------------------
RC_OUTPUTS = ["rc_step.raw", "rc_step_ascii.raw"]


def test_run_checks_its_outputs(tmp_path):
    spice.run((CASES / "rc_step.sp").read_text(), tmp_path, "rc_step", outputs=RC_OUTPUTS)
    for name in RC_OUTPUTS:
        vectors = spice.read_raw(tmp_path / name)
        assert np.max(np.abs(vectors["v(out)"] - rc_response(vectors["time"]))) < 3e-4


def test_a_stale_output_does_not_pass(tmp_path):
    text = (CASES / "rc_step.sp").read_text().replace("write rc_step_ascii.raw", "if 1 = 0\n  write rc_step_ascii.raw\nend")
    (tmp_path / "rc_step_ascii.raw").write_text("left by an earlier run\n")
    with pytest.raises(spice.SimulationError, match="did not write rc_step_ascii.raw"):
        spice.run(text, tmp_path, "rc_step", outputs=RC_OUTPUTS)
    assert not (tmp_path / "rc_step_ascii.raw").exists()


@pytest.mark.parametrize("name, message", [("other.raw", "no line of the deck"),
                                           ("sub/rc_step.raw", "plain file name"),
                                           (".rc_step.raw", "plain file name")])
def test_outputs_must_be_written_by_the_deck(tmp_path, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.run((CASES / "rc_step.sp").read_text(), tmp_path, "rc_step", outputs=[name])
    assert not (tmp_path / "rc_step.log").exists()


def test_written_patterns_take_variables_as_wildcards():
    text = ("write model_ac_vga{$code}.raw v(out)\n"
            "echo \".param level = $&level\" > model_levels.spice\n"
            "print v(out) > /dev/null\n")
    assert spice.written_patterns(text) == {"model_ac_vga*.raw", "model_levels.spice"}
    spice.check_outputs(text, ["model_ac_vga17.raw", "model_levels.spice"])
    with pytest.raises(spice.SimulationError, match="model_ac_ctle3.raw"):
        spice.check_outputs(text, ["model_ac_ctle3.raw"])


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

SPIN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def test_cpu_minutes_count_a_waited_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", SPIN.format(seconds=0.6)], check=True)
    spent = (spice.cpu_minutes() - before) * 60
    assert 0.6 <= spent < 1.0


def test_cpu_minutes_never_fall():
    first = spice.cpu_minutes()
    assert first > 0
    assert spice.cpu_minutes() >= first
