# ------------------------------------------------------------------------------
# test_flow.py             flow bench parsers and plumbing
# ------------------------------------------------------------------------------
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLOW = ROOT / "flow"
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import flow  # noqa: E402
import flow_tree  # noqa: E402

DRC_SIX = (CASES / "flow_drc_6.txt").read_text()
MET = (CASES / "flow_timing_met.txt").read_text()
VIOLATED = (CASES / "flow_timing_violated.txt").read_text()
RELEASE_SETUP = (CASES / "flow_setup_warnings.txt").read_text()
TREE = (CASES / "flow_tree_fast.txt").read_text()
TREE_FAULT = (CASES / "flow_tree_fast_fault.txt").read_text()


def route_metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 2024, "detailedroute__route__drc_errors": count})


def paths_reversed(report):
    head, *paths = re.split(r"(?m)^(?=Startpoint: )", report)
    return head + "".join(reversed(paths))


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
def test_drc_report_gives_its_count():
    assert flow.drc_violations(DRC_SIX, route_metrics(6)) == 6


def test_empty_drc_report_is_zero_only_when_the_router_agrees():
    assert flow.drc_violations("", route_metrics(0)) == 0
    with pytest.raises(flow.FlowError, match="router counts 3"):
        flow.drc_violations("", route_metrics(3))
    with pytest.raises(flow.FlowError, match="router counts 5"):
        flow.drc_violations(DRC_SIX, route_metrics(5))


@pytest.mark.parametrize("report", [
    DRC_SIX.rsplit("\tbbox", 1)[0],
    "Error: cannot write report\n",
])
def test_garbled_drc_report_fails(report):
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.drc_violations(report, route_metrics(6))


@pytest.mark.parametrize("metrics", ["", "{", json.dumps({"other": 1}),
                                     json.dumps({"detailedroute__route__drc_errors": "none"})])
def test_missing_or_garbled_route_count_fails(metrics):
    with pytest.raises(flow.FlowError, match="route metrics unreadable"):
        flow.drc_violations("", metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_met_report_gives_worst_setup_and_hold_in_ns():
    setup, hold = flow.worst_slacks(MET, "slow")
    assert setup == pytest.approx(0.21227)
    assert hold == pytest.approx(0.02400)


def test_violated_hold_keeps_its_sign():
    setup, hold = flow.worst_slacks(VIOLATED, "fast")
    assert setup == pytest.approx(0.42692)
    assert hold == pytest.approx(-0.04772)


@pytest.mark.parametrize("report, corner, expected", [(MET, "slow", (0.21227, 0.02400)),
                                                      (VIOLATED, "fast", (0.42692, -0.04772))])
def test_worst_path_is_picked_in_either_order(report, corner, expected):
    assert flow.worst_slacks(paths_reversed(report), corner) == pytest.approx(expected)


def test_nanosecond_report_is_not_scaled():
    report = MET.replace(" time 1ps", " time 1ns")
    assert flow.worst_slacks(report, "slow") == pytest.approx((212.27, 24.00))


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="not the fast corner's"):
        flow.worst_slacks(MET, "fast")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" time 1ps\n", ""), "no time unit"),
    (lambda text: text.replace("  24.00   slack (MET)", "  24.00"), "garbled"),
    (lambda text: text.replace("212.27   slack (MET)", "212,27   slack (MET)"), "garbled"),
    (lambda text: text.replace("Path Type: min", "Path Type: max"), "no min path"),
    (lambda text: text.split("Startpoint: ")[0] + "No paths found.\n", "no max path"),
    (lambda text: text.replace("setup check end", "Warning: There are 12 unclocked register/latch pins.\n"
                               "  regs.limits[4]$_DFFE_PN1P_/CLK\nsetup check end"), "12 unclocked"),
])
def test_garbled_or_untimed_report_fails(change, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(change(MET), "slow")


# ------------------------------------------------------------------------------
# Setup check
# ------------------------------------------------------------------------------
def with_setup_check(report, lines):
    return report.replace("setup check\nsetup check end\n", "setup check\n" + lines + "setup check end\n")


def test_clean_setup_check_passes():
    assert flow.setup_problems(MET) == []
    assert flow.setup_problems(VIOLATED) == []


@pytest.mark.parametrize("lines, message", [
    ("Warning: There is 1 unconstrained endpoint.\n  clk_logic\n", r"1 unconstrained endpoint \(clk_logic\)"),
    ("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n",
     r"1 input port missing set_input_delay \(rst_n\)"),
    ("Warning: There are 2 output ports missing set_output_delay.\n  clk_logic\n  ready\n",
     r"2 output ports missing set_output_delay \(clk_logic, ready\)"),
])
def test_unconstrained_endpoint_or_port_without_delay_fails(lines, message):
    report = with_setup_check(MET, lines)
    assert report != MET
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(report, "slow")


def test_release_setup_check_names_every_warning():
    problems = flow.setup_problems(RELEASE_SETUP)
    assert problems == ["1 input port missing set_input_delay (rst_n)",
                        "1 output port missing set_output_delay (clk_logic)",
                        "1 unconstrained endpoint (clk_logic)"]


def test_long_pin_lists_are_cut_short():
    pins = "".join(f"  reg_wdata[{bit}]\n" for bit in range(9))
    problems = flow.setup_problems(f"setup check\nWarning: There are 9 input ports missing set_input_delay.\n"
                                   f"{pins}setup check end\n")
    assert problems == ["9 input ports missing set_input_delay (reg_wdata[0], reg_wdata[1], reg_wdata[2], "
                        "reg_wdata[3], reg_wdata[4], reg_wdata[5], ...)"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("setup check\nsetup check end\n", ""), "no setup check"),
    (lambda text: text.replace("setup check end\n", ""), "no setup check"),
    (lambda text: text.replace("setup check\n", "setup\n", 1), "no setup check"),
    (lambda text: with_setup_check(text, "Error: no clocks defined\n"), "setup check garbled"),
    (lambda text: with_setup_check(text, "  clk_logic\n"), "setup check garbled"),
])
def test_missing_or_garbled_setup_check_fails(change, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(change(MET), "slow")


# ------------------------------------------------------------------------------
# Design size
# ------------------------------------------------------------------------------
def test_design_size_from_final_metrics():
    metrics = json.dumps({"finish__design__instance__count__stdcell": 9161,
                          "finish__design__instance__area__stdcell": 1123.88,
                          "finish__design__instance__utilization": 0.484945})
    assert flow.design_size(metrics) == pytest.approx({"cells": 9161, "area_um2": 1123.88,
                                                       "utilisation_pct": 48.4945})
    with pytest.raises(flow.FlowError, match="final metrics unreadable"):
        flow.design_size(json.dumps({"finish__design__instance__count__stdcell": 9161}))


# ------------------------------------------------------------------------------
# Bench plumbing
# ------------------------------------------------------------------------------
def fake_run(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text("set -e\nOUT=\"$1\"\n" + body)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path / "run")])


def write_outputs(folder, slow=MET, fast=VIOLATED):
    for path, text in [(flow.DRC_REPORT, ""), (flow.ROUTE_METRICS, route_metrics(0)),
                       (flow.FINAL_METRICS, json.dumps({"finish__design__instance__count__stdcell": 9161,
                                                        "finish__design__instance__area__stdcell": 1123.88,
                                                        "finish__design__instance__utilization": 0.484945})),
                       (Path("timing_slow.rpt"), slow), (Path("timing_fast.rpt"), fast)]:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(text)


def test_bench_prints_the_five_figures_in_ns(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "true\n")
    write_outputs(tmp_path / "run")
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == ["violations = 0", "setup_slack_slow_ns = 0.21227", "hold_slack_slow_ns = 0.024",
                         "setup_slack_fast_ns = 0.42692", "hold_slack_fast_ns = -0.04772"]
    assert "cells = 9161" in lines


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "exit 3\n")
    write_outputs(tmp_path / "run")
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited 3" in captured.err


def test_bench_stops_a_flow_that_overruns(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "sleep 30\n")
    monkeypatch.setattr(flow, "TIME_LIMIT_S", 1)
    write_outputs(tmp_path / "run")
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not done after" in captured.err


def test_bench_fails_on_a_missing_report(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "true\n")
    write_outputs(tmp_path / "run")
    (tmp_path / "run" / "timing_fast.rpt").unlink()
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_run_script_parses_and_names_both_corners():
    result = subprocess.run(["bash", "-n", str(FLOW / "run.sh")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (FLOW / "run.sh").read_text()
    assert "for corner in slow fast" in text
    assert set(flow.CORNERS) == {"slow", "fast"}


def test_run_script_refuses_an_unknown_step(tmp_path):
    result = subprocess.run(["bash", str(FLOW / "run.sh"), str(tmp_path), "place"], capture_output=True,
                            text=True, env={"FLOW_HOME": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_config_sets_corners_margins_and_sources():
    text = (FLOW / "config.mk").read_text()
    settings = dict(re.findall(r"(?m)^export (\w+)\s*=[ \t]*(.*)$", text))
    assert settings["CORNER"] == "WC"
    assert settings["CORNERS"] == "slow fast"
    assert settings["SLOW_LIB_FILES"] == "$(WC_NLDM_LIB_FILES)"
    assert settings["FAST_LIB_FILES"] == "$(BC_NLDM_LIB_FILES)"
    assert float(settings["HOLD_SLACK_MARGIN"]) > 0
    assert settings["SKIP_CTS_REPAIR_TIMING"] == "1"
    assert settings["VERILOG_FILES"].split()[0] == "$(WICKFIN_ROOT)/rtl/wickfin_pkg.sv"


def test_constraints_keep_the_slice_periods_in_ps():
    text = (FLOW / "constraint.sdc").read_text()
    assert re.search(r"(?m)^set word_period\s+640$", text)
    assert "-divide_by 4" in text
    assert "set_false_path -setup" not in text


def test_bus_and_codes_count_from_the_port_clock():
    text = (FLOW / "constraint.sdc").read_text()
    assert re.search(r"create_generated_clock -name clk_logic .*\n?.*\[get_ports clk_logic\]", text)
    for command in ("set_input_delay {*}$logic_edge -max $bus_max $bus_inputs",
                    "set_input_delay {*}$logic_edge -min $bus_min $bus_inputs",
                    "set_output_delay {*}$logic_edge -max $output_max $div4_outputs",
                    "set_output_delay {*}$logic_edge -min $output_min $div4_outputs"):
        assert command in text
    assert "div4_edge" not in text
    assert re.search(r"(?m)^set bus_min\s+20$", text)


def test_timing_derates_five_per_cent_on_cells_and_nets():
    text = (FLOW / "timing.tcl").read_text()
    for side, factor in (("early", "0.95"), ("late", "1.05")):
        for kind in ("cell_delay", "net_delay"):
            assert re.search(rf"(?m)^set_timing_derate -{side}\s+{factor} -{kind}$", text)
    assert text.index("set ::clock_tree_built 1") < text.index("source $::env(WICKFIN_SDC)")


# ------------------------------------------------------------------------------
# Hold after the clock tree
# ------------------------------------------------------------------------------
def tree_fault():
    with open(ROOT / "signoff" / "wickfin.toml", "rb") as stream:
        faults = tomllib.load(stream)["fault"]
    return next(fault for fault in faults if fault["name"] == "timing_without_tree")


def run_tree(tmp_path, monkeypatch, report, body="true\n"):
    fake_run(tmp_path, monkeypatch, body)
    monkeypatch.setattr(sys, "argv", ["flow_tree.py", "--dir", str(tmp_path / "run")])
    (tmp_path / "run").mkdir()
    if report is not None:
        (tmp_path / "run" / flow_tree.REPORT).write_text(report)
    return flow_tree.main()


def test_tree_report_gives_fast_setup_and_hold_in_ns():
    assert flow_tree.tree_slacks(TREE) == pytest.approx({"setup_slack_fast_ns": 0.40110,
                                                         "hold_slack_fast_ns": 0.02159})
    assert flow_tree.tree_slacks(TREE_FAULT) == pytest.approx({"setup_slack_fast_ns": 0.45077,
                                                               "hold_slack_fast_ns": -0.02189})


@pytest.mark.parametrize("report, hold", [(TREE, 0.02159), (TREE_FAULT, -0.02189)])
def test_tree_worst_hold_is_picked_in_either_order(report, hold):
    assert flow_tree.tree_slacks(paths_reversed(report))["hold_slack_fast_ns"] == pytest.approx(hold)


def test_slow_report_is_no_tree_report():
    with pytest.raises(flow.FlowError, match="not the fast corner's"):
        flow_tree.tree_slacks(MET)


def test_clean_tree_passes_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    assert run_tree(tmp_path, monkeypatch, TREE) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert lines[:2] == ["setup_slack_fast_ns = 0.4011", "hold_slack_fast_ns = 0.02159"]
    assert any(line.startswith("cpu_minutes = ") for line in lines)
    assert tree_fault()["says"] not in captured.out + captured.err


def test_tree_hold_miss_fails_with_the_words_of_the_fault(tmp_path, monkeypatch, capsys):
    assert run_tree(tmp_path, monkeypatch, TREE_FAULT) == 1
    captured = capsys.readouterr()
    assert "hold_slack_fast_ns = -0.02189" in captured.out
    assert f"{tree_fault()['says']}, fast hold slack -0.02189 ns" in captured.err
    assert "flow_tree.py" in tree_fault()["command"]
    assert "fails" not in tree_fault()


@pytest.mark.parametrize("slack, code", [("0.00   slack (MET)", 0), ("-0.01   slack (VIOLATED)", 1)])
def test_tree_hold_of_zero_passes_and_below_fails(tmp_path, monkeypatch, capsys, slack, code):
    report = TREE.replace("21.59   slack (MET)", slack)
    assert report != TREE
    assert run_tree(tmp_path, monkeypatch, report) == code
    assert (tree_fault()["says"] in capsys.readouterr().err) == bool(code)


@pytest.mark.parametrize("report, body, message", [
    (None, "true\n", "missing report"),
    (TREE.replace("21.59   slack (MET)", "21.59"), "true\n", "garbled"),
    (TREE.replace("401.10   slack (MET)", "401.1O   slack (MET)"), "true\n", "garbled"),
    (TREE.split("Startpoint: ")[0], "true\n", "no max path"),
    (TREE, "exit 3\n", "exited 3"),
])
def test_tree_check_that_cannot_run_fails_without_the_words(tmp_path, monkeypatch, capsys, report, body, message):
    assert run_tree(tmp_path, monkeypatch, report, body) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert tree_fault()["says"] not in captured.err


def test_tree_check_stops_a_flow_that_overruns(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_tree, "TIME_LIMIT_S", 1)
    assert run_tree(tmp_path, monkeypatch, TREE, "sleep 30\n") == 1
    assert "not done after" in capsys.readouterr().err


def test_tree_step_times_the_clock_tree_at_the_fast_corner():
    run = (FLOW / "run.sh").read_text()
    step = run[run.index("if [[ $STEP == tree ]]"):run.index("# Place and route")]
    assert '"${ORFS[@]}" cts' in step
    assert "TIMING_STAGE=cts TIMING_CORNER=fast" in step
    assert flow_tree.REPORT in step
    assert "TIMING_STAGE=route" in run[run.index("for corner in slow fast"):]


def test_timing_script_declares_the_tree_once_for_both_stages():
    text = (FLOW / "timing.tcl").read_text()
    assert re.search(r"(?m)^set stage\s+\$::env\(TIMING_STAGE\)$", text)
    assert text.count("set ::clock_tree_built 1") == 1
    assert "read_db $results/6_final.odb" in text and "read_db $results/4_cts.odb" in text
    assert text.index("read_db $results/4_cts.odb") < text.index("set ::clock_tree_built 1")


def test_layout_picture_is_scaled_down_to_a_palette(tmp_path):
    from PIL import Image
    sys.path.insert(0, str(FLOW))
    import layout_png
    source = tmp_path / "final_routing.webp.png"
    Image.effect_noise((1100, 1000), 64).convert("RGB").save(source)
    layout_png.main(source, tmp_path / "layout.png")
    picture = Image.open(tmp_path / "layout.png")
    assert picture.size == (600, 545)
    assert picture.mode == "P"
    assert len(picture.getcolors()) <= layout_png.COLOURS


# ------------------------------------------------------------------------------
# Own time limit
# ------------------------------------------------------------------------------

def test_flow_stops_three_minutes_inside_its_signoff_time_out():
    minutes = next(bench["minutes"] for bench in tomllib.loads(flow.CONFIG.read_text())["bench"]
                   if bench["name"] == "flow")
    assert flow.signoff_minutes("flow") == minutes
    assert flow.TIME_LIMIT_S == (minutes - 3) * 60


@pytest.mark.parametrize("text", [
    '[[bench]]\nname = "flow"\nminutes = 22\n[[bench]]\nname = "flow"\nminutes = 30\n',
    '[[bench]]\nname = "blocks"\nminutes = 30\n',
    '[[bench]]\nname = "flow"\nminutes = "22"\n',
    '[[bench]]\nname = "flow"\nminutes = 2\n',
    '[[bench]]\nname = "flow"\n',
])
def test_flow_time_out_that_cannot_be_read_fails(tmp_path, monkeypatch, text):
    config = tmp_path / "wickfin.toml"
    config.write_text(text)
    monkeypatch.setattr(flow, "CONFIG", config)
    with pytest.raises(SystemExit):
        flow.signoff_minutes("flow")


def test_flow_time_out_read_from_a_small_configuration(tmp_path, monkeypatch):
    config = tmp_path / "wickfin.toml"
    config.write_text('[[bench]]\nname = "blocks"\nminutes = 30\n[[bench]]\nname = "flow"\nminutes = 22.5\n')
    monkeypatch.setattr(flow, "CONFIG", config)
    assert flow.signoff_minutes("flow") == 22.5
