#!/usr/bin/env python3
"""stage_cal (rtl/) through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` up to the final report in a work
folder ($SIGNOFF_DIR under signoff, else build/flow), reads the flow's final reports and prints:

    setup_slack_ns    worst setup slack after routing, extracted parasitics, worst of slow and fast
    hold_slack_ns     worst hold slack, the same
    route_violations  the detailed router's violation count at its end

and, for the record, each corner's slacks, the counts of slew, capacitance and fanout limit
violations after routing, the cell count (fillers aside) and the design area.
A missing tool, report or figure, a failed make or a line it can't read exits non-zero.

Environment: NUM_CORES (default 2), FLOW_RTL_DIR (another folder with the three rtl files).
Usage: python3 flow/flow.py [--reports-only]   (--reports-only reads an earlier run's reports)
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "stage_cal"
VARIANT = "base"
RTL_FILES = ("stage_cal.sv", "cal.sv", "correct.sv")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# The finish report prints the worst setup slack with two decimals.
FINISH_TOLERANCE_NS = 0.006


class FlowError(Exception):
    """The flow could not run, or a report could not be read."""


# --- Report parsing ------------------------------------------------------------------------

_NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def parse_corner_slack(text):
    """Read 6_corner_slack.rpt (flow/corner_slack.tcl): {corner: {check: worst slack, ns}}.

    Each section, "corner NAME setup|hold", holds OpenSTA's slack_only table (one line a path
    group). Every corner in CORNERS needs both checks, and each section the clock's group clk.
    """
    sections = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#") or re.fullmatch(r"-+", line):
            continue
        head = re.fullmatch(r"corner\s+(\S+)\s+(\S+)", line)
        if head:
            corner, check = head.groups()
            if check not in CHECKS:
                raise FlowError(f"line {number}: unknown check {check!r}")
            if (corner, check) in sections:
                raise FlowError(f"line {number}: section {corner} {check} twice")
            current = sections[(corner, check)] = {}
            continue
        if re.fullmatch(r"Group\s+Slack", line):
            if current is None:
                raise FlowError(f"line {number}: a table before any section")
            continue
        row = re.fullmatch(rf"(\S+)\s+({_NUMBER})", line)
        if row and current is not None:
            group, value = row.groups()
            if group in current:
                raise FlowError(f"line {number}: group {group} twice in a section")
            current[group] = float(value)
            continue
        raise FlowError(f"line {number}: can't read {raw!r}")
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            groups = sections.get((corner, check))
            if groups is None:
                raise FlowError(f"no section for corner {corner}, {check}")
            if "clk" not in groups:
                raise FlowError(f"corner {corner}, {check}: no path of clock clk")
            result.setdefault(corner, {})[check] = min(groups.values())
    return result


def worst(slack, check):
    """The least slack of one check over the corners."""
    return min(slack[corner][check] for corner in CORNERS)


def parse_finish_setup(text):
    """The worst setup slack over all corners from 6_finish.rpt ("worst slack max X")."""
    found = re.findall(rf"^worst slack max ({_NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"6_finish.rpt: expected one 'worst slack max' line, found {len(found)}")
    return float(found[0])


def parse_route_violations(log_text, drc_text):
    """The detailed router's violation count at its end.

    From 5_2_route.log: the last "Number of violations = N." line, which must be followed by
    "Complete detail routing"; the final DRC report (5_route_drc.rpt) must list as many.
    """
    counts = list(re.finditer(r"Number of violations = (\d+)\.", log_text))
    if not counts:
        raise FlowError("5_2_route.log: no violation count")
    last = counts[-1]
    if "Complete detail routing" not in log_text[last.end():]:
        raise FlowError("5_2_route.log: detailed routing did not complete after its last count")
    count = int(last.group(1))
    listed = len(re.findall(r"^violation type:", drc_text, re.M))
    if listed != count:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the router's log {count}")
    return count


def parse_electrical(text):
    """{slew, cap, fanout: count} of Liberty and SDC limit violations from 6_finish.rpt."""
    found = {}
    for kind in ("slew", "cap", "fanout"):
        counts = re.findall(rf"^max {kind} violation count (\d+)\s*$", text, re.M)
        if len(counts) != 1:
            raise FlowError(f"6_finish.rpt: expected one max {kind} violation count")
        found[kind] = int(counts[0])
    return found


def parse_cells(log_text):
    """(cells without fillers, design area in um^2) from 6_report.log."""
    total = re.findall(rf"^\s*Total\s+(\d+)\s+({_NUMBER})\s*$", log_text, re.M)
    fill = re.findall(rf"^\s*Fill cell\s+(\d+)\s+({_NUMBER})\s*$", log_text, re.M)
    area = re.findall(rf"^Design area ({_NUMBER}) um\^2 ", log_text, re.M)
    if len(total) != 1 or len(area) != 1 or len(fill) > 1:
        raise FlowError("6_report.log: no single cell report and design area")
    cells = int(total[0][0]) - (int(fill[0][0]) if fill else 0)
    return cells, float(area[0])


# --- Running the flow ------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """All figures from the reports of a finished run in the work folder."""
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slack = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    setup = worst(slack, "setup")
    finish_text = read(reports / "6_finish.rpt")
    finish = parse_finish_setup(finish_text)
    if abs(finish - setup) > FINISH_TOLERANCE_NS:
        raise FlowError(f"worst setup slack {setup} by corner, {finish} in 6_finish.rpt")
    violations = parse_route_violations(read(logs / "5_2_route.log"),
                                        read(reports / "5_route_drc.rpt"))
    cells, area = parse_cells(read(logs / "6_report.log"))
    out = [("setup_slack_ns", setup), ("hold_slack_ns", worst(slack, "hold")),
           ("route_violations", violations)]
    for corner in CORNERS:
        for check in CHECKS:
            out.append((f"{check}_slack_{corner}_ns", slack[corner][check]))
    for kind, count in parse_electrical(finish_text).items():
        out.append((f"max_{kind}_violations", count))
    out += [("cells", cells), ("design_area_um2", area)]
    return out


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    rtl = Path(os.environ.get("FLOW_RTL_DIR") or ROOT / "rtl").resolve()
    for name in RTL_FILES:
        if not (rtl / name).is_file():
            raise FlowError(f"missing {rtl / name}")
    cores = os.environ.get("NUM_CORES") or "2"
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES={cores!r} is no count")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    # A fresh run each time: the work folder's own results of this design go first.
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    target = work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", f"RTL_DIR={rtl}", str(target)]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        # yosys-abc can hang where TERM is unset and TMPDIR is long: a short TMPDIR of its own
        env = dict(os.environ, TMPDIR="/tmp")
        # a calling make's flags (-j, -k, -O and its jobserver) would run ORFS's steps side by
        # side, and some of them make a later step's input as a side effect
        for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
            env.pop(name, None)
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make failed (exit {done.returncode}) after {minutes:.1f} min; see {log}")
    return minutes


def main(argv):
    if argv not in ([], ["--reports-only"]):
        sys.stderr.write(__doc__)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        minutes = None if argv else run_flow(work)
        found = figures(work)
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1
    for name, value in found:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    if minutes is not None:
        print(f"run_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
