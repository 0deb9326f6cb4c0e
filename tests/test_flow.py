"""Tests of the flow bench's report reading (flow/flow.py): known answers from report excerpts
in the formats that OpenROAD writes, the worst picked whichever corner holds it, and missing or
garbled reports, which must fail. No test here runs the flow itself."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

TABLE_HEAD = "Group                                    Slack\n" + "-" * 46 + "\n"


def corner_report(values):
    """A 6_corner_slack.rpt: values = {(corner, check): {group: slack}}."""
    text = "# stage_cal after routing, extracted parasitics: worst slack by path group, ns\n"
    for (corner, check), groups in values.items():
        text += f"corner {corner} {check}\n" + TABLE_HEAD
        for group, slack in groups.items():
            text += f"{group:<30}{slack:>16.4f}\n"
        text += "\n"
    return text


def plain(slow_setup, slow_hold, fast_setup, fast_hold):
    return {("slow", "setup"): {"asynchronous": 30.0, "clk": slow_setup},
            ("slow", "hold"): {"asynchronous": 5.0, "clk": slow_hold},
            ("fast", "setup"): {"asynchronous": 30.0, "clk": fast_setup},
            ("fast", "hold"): {"asynchronous": 5.0, "clk": fast_hold}}


# An excerpt of the detailed router's log and its final DRC report, two iterations, as
# OpenROAD writes them (DRT-0199 after each iteration, DRT-0198 at the end).
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 159 violations.
[INFO DRT-0199]   Number of violations = 234.
Viol/Layer      Metal1   Via1 Metal2 Metal3 Metal4
Metal Spacing        0      0     85      5      0
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
Viol/Layer      Metal2 Metal3
Metal Spacing        2      1
[INFO DRT-0198] Complete detail routing.
Total wire length = 17293 um.
"""
DRC_3 = """violation type: Metal Spacing
\tsrcs: net:_0255_
\tbbox = (101.6550, 88.7200) - (101.8600, 88.8950) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:net188
\tbbox = (112.6950, 93.8050) - (112.9000, 93.9800) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (132.3800, 50.9200) - (132.6250, 51.1400) on Layer Metal3
"""
CLEAN_LOG = """[INFO DRT-0199]   Number of violations = 120.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""
FINISH_RPT = """==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 20.98

==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 1

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 2
"""
REPORT_LOG = """Cell type report:                       Count       Area
  Fill cell                              4269   15121.21
  Clock buffer                             17     400.98
  Sequential cell                          64    3135.28
  Total                                  4980   24623.22
Report metrics stage 6, finish...
Design area 9502 um^2 39% utilization.
"""


# --- corner slack ---------------------------------------------------------------------------

def test_corner_slack_known_answer():
    slack = flow.parse_corner_slack(corner_report(plain(20.9759, 0.3094, 23.2850, 0.0956)))
    assert slack == {"slow": {"setup": 20.9759, "hold": 0.3094},
                     "fast": {"setup": 23.2850, "hold": 0.0956}}
    assert flow.worst(slack, "setup") == 20.9759
    assert flow.worst(slack, "hold") == 0.0956


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_either_order(check):
    # the slow corner worse, then the fast one
    a = flow.parse_corner_slack(corner_report(plain(1.5, 0.25, 3.0, 0.75)))
    b = flow.parse_corner_slack(corner_report(plain(3.0, 0.75, 1.5, 0.25)))
    assert flow.worst(a, check) == flow.worst(b, check) == (1.5 if check == "setup" else 0.25)


def test_worst_group_either_order_and_negative():
    values = plain(2.0, 0.5, 4.0, 1.0)
    values[("fast", "hold")] = {"asynchronous": -0.125, "clk": 1.0}
    values[("slow", "setup")] = {"clk": 2.0, "asynchronous": -3.5}
    slack = flow.parse_corner_slack(corner_report(values))
    assert flow.worst(slack, "hold") == -0.125
    assert flow.worst(slack, "setup") == -3.5


@pytest.mark.parametrize("breakage", [
    "empty", "garbled number", "stray words", "missing fast hold", "missing slow setup",
    "no clk group", "section twice", "unknown check", "table before section"])
def test_corner_slack_broken_fails(breakage):
    values = plain(20.0, 0.3, 23.0, 0.1)
    text = corner_report(values)
    if breakage == "empty":
        text = ""
    elif breakage == "garbled number":
        text = text.replace("0.3000", "0.3O00")
    elif breakage == "stray words":
        text = text.replace("corner fast setup\n", "corner fast setup\nNo paths found.\n")
    elif breakage == "missing fast hold":
        del values[("fast", "hold")]
        text = corner_report(values)
    elif breakage == "missing slow setup":
        del values[("slow", "setup")]
        text = corner_report(values)
    elif breakage == "no clk group":
        values[("slow", "hold")] = {"asynchronous": 5.0}
        text = corner_report(values)
    elif breakage == "section twice":
        text += "corner slow setup\n" + TABLE_HEAD + "clk  9.0\n"
    elif breakage == "unknown check":
        text = text.replace("corner slow hold", "corner slow recovery")
    elif breakage == "table before section":
        text = TABLE_HEAD + "clk  1.0\n" + text.split("\n", 1)[1]
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(text)


def test_finish_setup():
    assert flow.parse_finish_setup(FINISH_RPT) == 20.98
    with pytest.raises(flow.FlowError):
        flow.parse_finish_setup(FINISH_RPT.replace("worst slack max", "worst slack min"))
    with pytest.raises(flow.FlowError):
        flow.parse_finish_setup(FINISH_RPT + "worst slack max 3.00\n")


def test_electrical_counts():
    assert flow.parse_electrical(FINISH_RPT) == {"slew": 0, "cap": 2, "fanout": 1}
    with pytest.raises(flow.FlowError):
        flow.parse_electrical(FINISH_RPT.replace("max cap violation count 2", "max cap violation count"))
    with pytest.raises(flow.FlowError):
        flow.parse_electrical(FINISH_RPT + "max slew violation count 4\n")


# --- route violations -----------------------------------------------------------------------

def test_route_violations_last_count():
    assert flow.parse_route_violations(ROUTE_LOG, DRC_3) == 3
    assert flow.parse_route_violations(CLEAN_LOG, "") == 0


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG, ""),                                                   # report lists none
    (CLEAN_LOG, DRC_3),                                                # report lists three
    (ROUTE_LOG.replace("Complete detail routing", "Detail routing stopped"), DRC_3),
    (ROUTE_LOG.split("[INFO DRT-0198]")[0], DRC_3),                    # cut off at the end
    ("", ""),                                                          # no count at all
    (ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = three."), DRC_3),
])
def test_route_violations_broken_fails(log, drc):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(log, drc)


def test_cells_known_answer_and_missing():
    assert flow.parse_cells(REPORT_LOG) == (711, 9502.0)
    with pytest.raises(flow.FlowError):
        flow.parse_cells(REPORT_LOG.replace("Design area", "Die area"))
    with pytest.raises(flow.FlowError):
        flow.parse_cells(REPORT_LOG.replace("  Total ", "  Totl "))


# --- a run's folder --------------------------------------------------------------------------

def write_run(work, corner_text, finish=FINISH_RPT, log=CLEAN_LOG, drc="", report=REPORT_LOG):
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {reports / "6_corner_slack.rpt": corner_text, reports / "6_finish.rpt": finish,
             reports / "5_route_drc.rpt": drc, logs / "5_2_route.log": log,
             logs / "6_report.log": report}
    for path, text in files.items():
        if text is not None:
            path.write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path, corner_report(plain(20.9759, 0.3094, 23.2850, 0.0956)))
    found = dict(flow.figures(tmp_path))
    assert found["setup_slack_ns"] == 20.9759
    assert found["hold_slack_ns"] == 0.0956
    assert found["route_violations"] == 0
    assert found["hold_slack_slow_ns"] == 0.3094
    assert found["cells"] == 711
    assert found["max_fanout_violations"] == 1 and found["max_cap_violations"] == 2


@pytest.mark.parametrize("missing", ["corner", "finish", "log", "drc", "report"])
def test_figures_missing_report_fails(tmp_path, missing):
    kwargs = {missing: None} if missing != "corner" else {}
    corner = None if missing == "corner" else corner_report(plain(20.9759, 0.3, 23.0, 0.1))
    write_run(tmp_path, corner, **kwargs)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_figures_disagreeing_finish_report_fails(tmp_path):
    # the corners' worst setup slack (10.5) is not the finish report's (20.98)
    write_run(tmp_path, corner_report(plain(10.5, 0.3, 23.0, 0.1)))
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def run_script(work, *args, **env):
    environ = dict(os.environ, SIGNOFF_DIR=str(work), **env)
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow.py"), *args],
                          env=environ, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, corner_report(plain(20.9759, 0.3094, 23.2850, 0.0956)))
    done = run_script(tmp_path, "--reports-only")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "setup_slack_ns = 20.9759" in lines
    assert "hold_slack_ns = 0.0956" in lines
    assert "route_violations = 0" in lines


def test_script_without_reports_fails(tmp_path):
    done = run_script(tmp_path, "--reports-only")
    assert done.returncode != 0
    assert "=" not in done.stdout


def fake_flow(tmp_path, recipe):
    """A stand-in flow folder whose Makefile makes any target with the recipe, stand-in
    openroad and yosys on PATH, and the three rtl files: make runs, ORFS doesn't."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t{recipe}\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("openroad", "yosys"):
        (tools / name).write_text("#!/bin/sh\nexit 0\n")
        (tools / name).chmod(0o755)
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in flow.RTL_FILES:
        (rtl / name).write_text("`timescale 1ps/1ps\n")
    return dict(FLOW_HOME=str(home), FLOW_RTL_DIR=str(rtl),
                PATH=str(tools) + os.pathsep + os.environ.get("PATH", ""))


def test_script_failed_make_fails(tmp_path):
    done = run_script(tmp_path / "work", **fake_flow(tmp_path, "@exit 3"))
    assert done.returncode != 0 and "=" not in done.stdout
    assert "make failed" in done.stderr


def test_script_make_without_reports_fails(tmp_path):
    done = run_script(tmp_path / "work", **fake_flow(tmp_path, "@:"))
    assert done.returncode != 0 and "=" not in done.stdout
    assert "missing report" in done.stderr


@pytest.mark.parametrize("breakage", ["no flow", "no rtl", "bad cores", "no openroad"])
def test_script_cannot_start_fails(tmp_path, breakage):
    env = fake_flow(tmp_path, "@:")
    if breakage == "no flow":
        env["FLOW_HOME"] = str(tmp_path / "nowhere")
    elif breakage == "no rtl":
        (tmp_path / "rtl" / "cal.sv").unlink()
    elif breakage == "bad cores":
        env["NUM_CORES"] = "two"
    elif breakage == "no openroad":
        # PATH holds only the stand-in tools and make
        (tmp_path / "bin" / "openroad").unlink()
        (tmp_path / "bin" / "make").symlink_to(shutil.which("make"))
        env["PATH"] = str(tmp_path / "bin")
    work = tmp_path / "work"
    done = run_script(work, **env)
    assert done.returncode != 0 and "=" not in done.stdout
    assert {"no flow": "FLOW_HOME", "no rtl": "cal.sv", "bad cores": "NUM_CORES",
            "no openroad": "openroad"}[breakage] in done.stderr
    assert not (work / "flow.log").exists()


def test_script_refuses_unknown_argument(tmp_path):
    assert run_script(tmp_path, "--fast").returncode != 0
