# ------------------------------------------------------------------------------
# test_flow.py             flow bench parsers and plumbing
# ------------------------------------------------------------------------------
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLOW = ROOT / "flow"
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import flow  # noqa: E402

DRC_SIX = (CASES / "flow_drc_6.txt").read_text()
MET = (CASES / "flow_timing_met.txt").read_text()
VIOLATED = (CASES / "flow_timing_violated.txt").read_text()
RELEASE_SETUP = (CASES / "flow_setup_warnings.txt").read_text()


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
# Route cache
# ------------------------------------------------------------------------------
VERSIONS = ["26Q2", "Yosys 0.69"]


@pytest.fixture
def trees(tmp_path, monkeypatch):
    root, flow_home = tmp_path / "project", tmp_path / "orfs"
    for path, text in [(root / "rtl" / "wickfin_logic.sv", "module wickfin_logic; endmodule\n"),
                       (root / "flow" / "config.mk", "export CORE_UTILIZATION = 45\n"),
                       (root / "flow" / "constraint.sdc", "set bus_min 20\n"),
                       (root / "flow" / "timing.tcl", "set_timing_derate -early 0.95\n"),
                       (root / "flow" / "run.sh", "make finish\n"),
                       (flow_home / "Makefile", "finish:\n"),
                       (flow_home / "scripts" / "global_route.tcl", "global_route\n"),
                       (flow_home / "platforms" / "asap7" / "config.mk", "export PLACE_SITE = asap7sc7p5t\n"),
                       (flow_home / "platforms" / "nokit" / "config.mk", "export PLACE_SITE = other\n"),
                       (tmp_path / "signoff" / "sdc.tcl", "proc at_mean_arrival {clock} {}\n")]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    (flow_home / "util").mkdir()
    monkeypatch.setattr(flow, "SIGNOFF_SDC", tmp_path / "signoff" / "sdc.tcl")
    return root, flow_home


@pytest.mark.parametrize("path, text", [
    ("project/rtl/wickfin_logic.sv", "module wickfin_logic(input clk); endmodule\n"),
    ("project/rtl/extra.sv", "module extra; endmodule\n"),
    ("project/flow/config.mk", "export CORE_UTILIZATION = 46\n"),
    ("project/flow/constraint.sdc", "set bus_min 21\n"),
    ("project/flow/run.sh", "make route\n"),
    ("orfs/scripts/global_route.tcl", "global_route -verbose\n"),
    ("orfs/platforms/asap7/config.mk", "export PLACE_SITE = other\n"),
    ("signoff/sdc.tcl", "proc at_mean_arrival {clock} {return}\n"),
])
def test_route_key_follows_every_route_input(trees, path, text):
    root, flow_home = trees
    before = flow.route_key(root, flow_home, VERSIONS)
    (root.parent / path).write_text(text)
    assert flow.route_key(root, flow_home, VERSIONS) != before


def test_route_key_follows_the_tool_versions(trees):
    root, flow_home = trees
    before = flow.route_key(root, flow_home, VERSIONS)
    assert flow.route_key(root, flow_home, ["26Q3", "Yosys 0.69"]) != before
    assert flow.route_key(root, flow_home, ["26Q2", "Yosys 0.70"]) != before


def test_route_key_ignores_the_timing_script_other_platforms_and_the_path(trees, tmp_path):
    root, flow_home = trees
    before = flow.route_key(root, flow_home, VERSIONS)
    (root / "flow" / "timing.tcl").write_text("set_timing_derate -early 0.90\n")
    (flow_home / "platforms" / "nokit" / "config.mk").write_text("export PLACE_SITE = changed\n")
    assert flow.route_key(root, flow_home, VERSIONS) == before
    copy = tmp_path / "copy"
    subprocess.run(["cp", "-r", str(root), str(copy)], check=True)
    assert flow.route_key(copy, flow_home, VERSIONS) == before


def test_route_key_fails_on_a_missing_flow(trees, tmp_path):
    root, _ = trees
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_key(root, tmp_path / "nowhere", VERSIONS)


def write_route(folder, seed=b"route"):
    for number, path in enumerate(flow.ROUTE_FILES):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_bytes(seed + bytes([number]) * 300)


def test_stored_route_comes_back_exactly(tmp_path):
    write_route(tmp_path / "first")
    flow.store_route(tmp_path / "cache", "ab" * 32, tmp_path / "first")
    assert [path.name for path in (tmp_path / "cache").iterdir()] == ["ab" * 32 + ".tar"]
    assert flow.restore_route(tmp_path / "cache", "ab" * 32, tmp_path / "second") is None
    for path in flow.ROUTE_FILES:
        assert (tmp_path / "second" / path).read_bytes() == (tmp_path / "first" / path).read_bytes()
    assert flow.restore_route(tmp_path / "cache", "cd" * 32, tmp_path / "third") == "no entry"
    assert not (tmp_path / "third").exists()


def test_second_store_of_a_key_replaces_the_first_whole(tmp_path):
    write_route(tmp_path / "first", b"first")
    write_route(tmp_path / "second", b"second")
    flow.store_route(tmp_path / "cache", "ab" * 32, tmp_path / "first")
    flow.store_route(tmp_path / "cache", "ab" * 32, tmp_path / "second")
    assert [path.name for path in (tmp_path / "cache").iterdir()] == ["ab" * 32 + ".tar"]
    assert flow.restore_route(tmp_path / "cache", "ab" * 32, tmp_path / "third") is None
    assert (tmp_path / "third" / flow.ROUTE_FILES[0]).read_bytes().startswith(b"second")


def test_half_written_entry_under_its_temporary_name_is_a_miss(tmp_path):
    write_route(tmp_path / "first")
    flow.store_route(tmp_path / "cache", "ab" * 32, tmp_path / "first")
    entry = tmp_path / "cache" / ("ab" * 32 + ".tar")
    entry.rename(tmp_path / "cache" / (".abababababababab.x1y2z3.tar"))
    assert flow.restore_route(tmp_path / "cache", "ab" * 32, tmp_path / "second") == "no entry"


def test_store_fails_on_a_missing_output_and_leaves_nothing(tmp_path):
    write_route(tmp_path / "first")
    (tmp_path / "first" / flow.ROUTE_FILES[1]).unlink()
    with pytest.raises(flow.FlowError, match="6_final.spef"):
        flow.store_route(tmp_path / "cache", "ab" * 32, tmp_path / "first")
    assert list((tmp_path / "cache").iterdir()) == []


def damage_flipped(entry):
    data = bytearray(entry.read_bytes())
    data[data.index(b"route\x01") + 100] ^= 0x01
    entry.write_bytes(bytes(data))


def damage_truncated(entry):
    entry.write_bytes(entry.read_bytes()[:1500])


def damage_garbage(entry):
    entry.write_bytes(b"not an archive\n")


def damage_empty(entry):
    entry.write_bytes(b"")


def damage_other_key(entry):
    entry.rename(entry.with_name("ab" * 32 + ".tar"))
    flow.store_route(entry.parent, "ef" * 32, entry.parent.parent / "first")
    (entry.parent / ("ef" * 32 + ".tar")).rename(entry)


@pytest.mark.parametrize("damage, reason", [(damage_flipped, "does not match its hash"),
                                            (damage_truncated, "unreadable"),
                                            (damage_garbage, "unreadable"),
                                            (damage_empty, "unreadable"),
                                            (damage_other_key, "does not match its key")])
def test_damaged_entry_is_a_miss(tmp_path, damage, reason):
    write_route(tmp_path / "first")
    flow.store_route(tmp_path / "cache", "cd" * 32, tmp_path / "first")
    entry = tmp_path / "cache" / ("cd" * 32 + ".tar")
    damage(entry)
    assert reason in flow.restore_route(tmp_path / "cache", "cd" * 32, tmp_path / "second")
    assert not (tmp_path / "second" / "orfs").exists()


def cached_run(tmp_path, monkeypatch, folder):
    """A fake run.sh that records its steps, routes by copying a finished route and times by copying reports."""
    template = tmp_path / "template"
    if not template.exists():
        write_route(template)
        write_outputs(template)
    script = tmp_path / "run.sh"
    script.write_text(f'set -e\nOUT="$1"\necho "$2" >> "$OUT.steps"\n'
                      f'if [ "$2" = route ]; then rm -rf "$OUT/orfs"; mkdir -p "$OUT"; cp -r {template}/orfs "$OUT"/; fi\n'
                      f'if [ "$2" = timing ]; then cp {template}/timing_*.rpt "$OUT"/; fi\n')
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "tool_versions", lambda flow_home: VERSIONS)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path / folder)])
    return (tmp_path / f"{folder}.steps")


def test_bench_routes_once_then_times_the_stored_route(tmp_path, monkeypatch, capsys, trees):
    _, flow_home = trees
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("WICKFIN_CACHE", str(tmp_path / "cache"))

    steps = cached_run(tmp_path, monkeypatch, "clean")
    assert flow.main() == 0
    first = capsys.readouterr()
    assert steps.read_text().split() == ["route", "timing"]
    assert "flow: routed in" in first.err and "stored the route" in first.err
    assert len(list((tmp_path / "cache").glob("*.tar"))) == 1

    steps = cached_run(tmp_path, monkeypatch, "fault")
    assert flow.main() == 0
    second = capsys.readouterr()
    assert steps.read_text().split() == ["timing"]
    assert "flow: reused the stored route" in second.err
    assert second.out.replace(re.search(r"flow_minutes = .*", second.out)[0], "") == \
        first.out.replace(re.search(r"flow_minutes = .*", first.out)[0], "")


def test_bench_routes_again_over_a_damaged_entry(tmp_path, monkeypatch, capsys, trees):
    _, flow_home = trees
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("WICKFIN_CACHE", str(tmp_path / "cache"))
    cached_run(tmp_path, monkeypatch, "clean")
    assert flow.main() == 0
    (entry,) = (tmp_path / "cache").glob("*.tar")
    damage_truncated(entry)
    capsys.readouterr()

    steps = cached_run(tmp_path, monkeypatch, "again")
    assert flow.main() == 0
    err = capsys.readouterr().err
    assert steps.read_text().split() == ["route", "timing"]
    assert "unreadable" in err and "flow: routed in" in err
    assert flow.restore_route(tmp_path / "cache", entry.stem, tmp_path / "check") is None


def test_bench_without_a_cache_routes_and_stores_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("WICKFIN_CACHE", raising=False)
    steps = cached_run(tmp_path, monkeypatch, "plain")
    assert flow.main() == 0
    assert steps.read_text().split() == ["route", "timing"]
    assert "stored" not in capsys.readouterr().err
    assert not (tmp_path / "cache").exists()


def test_relative_cache_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("WICKFIN_CACHE", "build/cache")
    steps = cached_run(tmp_path, monkeypatch, "plain")
    assert flow.main() == 1
    assert "absolute path" in capsys.readouterr().err
    assert not steps.exists()


def test_cache_that_cannot_be_written_still_gives_the_figures(tmp_path, monkeypatch, capsys, trees):
    _, flow_home = trees
    (tmp_path / "cache").write_text("a file where the folder should be\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("WICKFIN_CACHE", str(tmp_path / "cache"))
    cached_run(tmp_path, monkeypatch, "clean")
    assert flow.main() == 0
    captured = capsys.readouterr()
    assert "route not stored" in captured.err
    assert "hold_slack_fast_ns = -0.04772" in captured.out
