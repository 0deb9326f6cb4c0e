#!/usr/bin/env python3
"""crossings: each block's shortest bench at the crossings of the specification's range.

The locked corners (signoff/stage.limits.toml) pair slow with low supply and fast with high
supply. This script runs, outside CI, each block's shortest bench (ota_ac, loops, settle, comp,
and sampler once benches/sampler.sp exists) at the points they leave out, through
crossings/crossings.toml, and writes a reStructuredText table of the figures against the rows'
limits:

  - each MOS process (tt ss ff sf fs), passives typical, at 1.08 and 1.32 V, -20 and 85 C;
  - passives against transistors: ss with bcs resistors and capacitors at 1.08 V, 85 and -20 C;
    ff with wcs ones at 1.08 V 85 C and at 1.32 V -20 C; here the noise bench runs too, since
    the capacitors' bcs end shrinks Cs and Cf;
  - the bench current IBIAS at 0.9 and 1.1 of 20 uA, at the locked tt (1.2 V, 27 C) and ss_hot
    (1.08 V, 85 C) corners, for the benches that IBIAS feeds (comp has no IBIAS input).

Each run is `signoff sim CONFIG BENCH --corner C --at vdd=V --at temp=T [--at ibias_k=K]
--samples 0 --out OUT/POINT/BENCH`, one ngspice thread, at most JOBS runs at once. Beside each
run folder the script keeps BENCH.log (signoff's output) and BENCH.json (command, start,
seconds, exit code, and a digest of each circuit, bench and signoff file as the run found them,
which the table compares across runs); OUT/run.json records the plan, the wall time and the tree that ran (with
--commit REV, a copy of that commit's tree in OUT/tree, so that edits made meanwhile in the
working tree stay out of the runs). The table takes each figure from the run's spec/values.csv; a row that --samples 0
leaves out (the comparator rows, which ask for mismatch samples) takes its figure from the
bench's own "name = number" lines in its log. A run that gives no figure is "no value" with
signoff's reason and the bench's own error line, never a pass.

This is a record of runs outside the sign-off: signoff judges only the locked corners.

  python3 crossings/crossings.py run [--jobs 2] [--commit HEAD] [--resume]   runs, then the table
  python3 crossings/crossings.py table                     the table again from the runs in OUT

Exit status: 0 when every run gave its figures (misses are recorded, not errors); 1 when a run
gave no value (the table is still written); 2 when a run folder or a values.csv is missing or
garbled, or the configuration can't be read.
"""
import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/crossings.toml"
OUT = "build/cross"
RST = "doc/crossings.rst"
JOBS = 2                      # ngspice runs at once (one thread each)
MAX_JOBS = 8                  # the machine has 8 cores; one ngspice thread a run

BENCHES = ("ota_ac", "loops", "settle", "comp", "sampler", "noise")
# noise only where the passives cross the transistors: the capacitors' bcs end shrinks Cs and Cf
PASSIVES_ONLY = ("noise",)
SAMPLER_DECK = "benches/sampler.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPS = (-20, 85)
IBIAS_K = (0.9, 1.1)
# longest first, so that the runs pack well on few workers (README, "Bench run times")
ORDER = {"settle": 0, "ota_ac": 1, "sampler": 2, "loops": 3, "noise": 4, "comp": 5}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(%s)\s*$" % NUMBER)


class CrossingsError(RuntimeError):
    """A run folder, a values.csv or the configuration is missing or garbled."""


# --- the points -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    key: str                   # the run folder's name
    group: str                 # the table's section
    corner: str                # a corner of the configuration
    vdd: float
    temp: float
    ibias_k: float = 1.0
    ibias_only: bool = False   # run only the benches that IBIAS feeds
    passives: bool = False     # a passives-against-transistors point (PASSIVES_ONLY benches too)

    def at_args(self):
        a = ["--at", "vdd=%g" % self.vdd, "--at", "temp=%g" % self.temp]
        if self.ibias_k != 1.0:
            a += ["--at", "ibias_k=%g" % self.ibias_k]
        return a


def _key(corner, vdd, temp, ibias_k=1.0):
    k = "%s_%.2fv_%dc" % (corner, vdd, temp)
    return k if ibias_k == 1.0 else k + "_ibias%g" % ibias_k


def points():
    """Every point of the crossings, in the table's order."""
    P = []
    g = "MOS process corners, resistors and capacitors typical"
    for proc in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPS:
                P.append(Point(_key("typ_" + proc, vdd, temp), g, "typ_" + proc, vdd, temp))
    g = "Passives against transistors, at the worst supply and temperature"
    for corner, vdd, temp in (("ss_bcs", 1.08, 85), ("ss_bcs", 1.08, -20),
                              ("ff_wcs", 1.08, 85), ("ff_wcs", 1.32, -20)):
        P.append(Point(_key(corner, vdd, temp), g, corner, vdd, temp, passives=True))
    g = "Bench current IBIAS at 0.9 and 1.1 of 20 uA, at two locked corners"
    for corner, vdd, temp in (("tt", 1.2, 27), ("ss_hot", 1.08, 85)):
        for k in IBIAS_K:
            P.append(Point(_key(corner, vdd, temp, k), g, corner, vdd, temp, k, True))
    return P


# --- the configuration ----------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool
    samples: bool              # a mismatch row: --samples 0 leaves it out of values.csv

    def limit_text(self):
        if self.min is not None and self.max is not None:
            return "%g to %g" % (self.min, self.max)
        if self.min is not None:
            return ">= %g" % self.min
        if self.max is not None:
            return "<= %g" % self.max
        return "no limit"

    def holds(self, value):
        """True when value lies within the row's limits (limits included)."""
        return ((self.min is None or value >= self.min)
                and (self.max is None or value <= self.max))


def load_config(path, root=ROOT, _seen=None):
    """The configuration with its includes merged: {"corner": [...], "bench": [...], "spec": [...]}."""
    full = path if os.path.isabs(path) else os.path.join(root, path)
    _seen = set() if _seen is None else _seen
    if full in _seen:
        raise CrossingsError("%s is included twice" % path)
    _seen.add(full)
    try:
        with open(full, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise CrossingsError("configuration %s is missing" % path) from None
    except tomllib.TOMLDecodeError as e:
        raise CrossingsError("configuration %s is garbled: %s" % (path, e)) from None
    merged = {"corner": [], "bench": [], "spec": []}
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        sub = load_config(p, root, _seen)
        for k in merged:
            merged[k] += sub[k]
    for k in merged:
        merged[k] += data.get(k, [])
    return merged


def rows_of(config, bench):
    """The rows whose figure a bench prints, in the configuration's order."""
    out = []
    for s in config["spec"]:
        b, _, fig = s.get("figure", "").partition(".")
        if b == bench and fig:
            out.append(Row(s["name"], b, fig, s.get("min"), s.get("max"), s.get("unit", ""),
                           bool(s.get("stretch", False)), "samples" in s))
    return out


def feeds_ibias(config, bench, root=ROOT):
    """True when the bench's deck takes the bench current from benches/sources.inc."""
    for b in config["bench"]:
        if b["name"] == bench:
            deck = b.get("deck")
            if not deck:
                return False          # a command bench (comp) builds its own decks
            try:
                with open(os.path.join(root, deck)) as f:
                    text = f.read()
            except FileNotFoundError:
                return True           # its run will say the deck is missing
            return bool(re.search(r"^\.include\s+\S*(sources|stage_tb)\.inc", text, re.M | re.I))
    return True


# --- reading a run --------------------------------------------------------------------------

def read_values(path):
    """spec/values.csv as a list of dicts; raises CrossingsError when missing or garbled."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except FileNotFoundError:
        raise CrossingsError("%s is missing" % path) from None
    if not rows or [c.strip() for c in rows[0]] != VALUES_HEADER:
        raise CrossingsError("%s is garbled: header %r, not %r"
                             % (path, rows[0] if rows else None, VALUES_HEADER))
    out = []
    for n, r in enumerate(rows[1:], 2):
        if not r:
            continue
        if len(r) != len(VALUES_HEADER):
            raise CrossingsError("%s is garbled: line %d has %d fields" % (path, n, len(r)))
        d = dict(zip(VALUES_HEADER, (c.strip() for c in r)))
        try:
            d["value"] = float(d["value"])
        except ValueError:
            raise CrossingsError("%s is garbled: line %d value %r" % (path, n, d["value"])) from None
        if not d["row"] or not d["where"]:
            raise CrossingsError("%s is garbled: line %d has no row or place" % (path, n))
        out.append(d)
    return out


def log_figures(text):
    """Every "name = number" line of a bench's log: {name: [values in order]}."""
    out = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def _bench_logs(run_dir, bench, deep=False):
    """The texts of the bench's own logs (run.log, command.log, a post script's), in name order;
    deep adds the logs of its sub-folders (a command bench's own runs), for error lines only."""
    base = os.path.join(run_dir, "spec", bench)
    texts = []
    if os.path.isdir(base):
        for where in sorted(os.listdir(base)):
            d = os.path.join(base, where)
            if not os.path.isdir(d):
                continue
            for sub, dirs, files in os.walk(d):
                dirs.sort()
                for name in sorted(files):
                    if name.endswith(".log"):
                        with open(os.path.join(sub, name), errors="replace") as f:
                            texts.append(f.read())
                if not deep:
                    break
    return texts


def signoff_said(signoff_log, bench):
    """signoff's line about the run, "BENCH WHERE: ...": (gave figures, the figures or its words)."""
    for line in signoff_log.splitlines():
        s = line.strip()
        if s.startswith(bench + " ") and ": " in s:
            said = s.split(": ", 1)[1].strip()
            return bool(re.match(r"[A-Za-z_]\w*=\S", said)), said
    return False, ""


def failure_reason(signoff_log, bench_logs, bench):
    """Why a run gave no value: signoff's words about the run, then the bench's own error line."""
    parts = []
    gave, said = signoff_said(signoff_log, bench)
    if said and not gave:
        parts.append(said)
    for line in signoff_log.splitlines():
        s = line.strip()
        if s.startswith("SIGNOFF ERROR") or s.startswith("Traceback"):
            parts.append(s)
            break
    for text in bench_logs:
        own = [re.sub(r"\s+", " ", l.strip()) for l in text.splitlines()
               if re.match(r"(ERROR|Error|error)\b", l.strip()) or l.strip().startswith("stopped")
               or "Timestep too small" in l]
        if own:
            if not any(own[0] in p for p in parts):
                parts.append(own[0])
            break
    if not parts:
        tail = [l.strip() for l in signoff_log.splitlines() if l.strip()]
        parts = [tail[-1] if tail else "signoff printed nothing"]
    # a path in signoff's words is this machine's: keep the words and the last folder's name
    parts = [re.sub(r";?\s*see \S+$", "", p).strip() for p in parts]
    return "; ".join(re.sub(r"(?<![\w.])/(?:[^\s/]+/)+([^\s/]+)", r".../\1", p) for p in parts)


def drawn_of(run_dir):
    """The cells that a run simulated from their layout: signoff keeps each cell's netlist in
    RUN/netlists, NAME.schematic.spice for a schematic and NAME.spice for an extracted one."""
    try:
        names = os.listdir(os.path.join(run_dir, "netlists"))
    except FileNotFoundError:
        return []
    return sorted(n[:-len(".spice")] for n in names
                  if n.endswith(".spice") and not n.endswith(".schematic.spice"))


def with_drawn(netlist, run_dir):
    drawn = drawn_of(run_dir)
    if not drawn:
        return netlist
    return "%s for the other cells, extracted %s" % (netlist, ", ".join(drawn))


def netlist_of(values, signoff_log):
    """Which netlist ran: values.csv's column, else signoff's closing line."""
    kinds = sorted({v["netlist"] for v in values if v["netlist"]})
    if kinds:
        return ", ".join(kinds)
    m = re.search(r"Not a sign-off\.\s*(.+?);\s*runs in", signoff_log)
    if m:
        said = m.group(1).lower()
        if "extract" in said:
            return "extracted"
        if "schematic" in said:
            return "schematic"
        return said
    return "unknown"


@dataclass
class Figure:
    row: Row
    values: list               # floats; empty for no value
    source: str                # "values.csv" or "bench log"

    def misses(self):
        return [v for v in self.values if not self.row.holds(v)]


@dataclass
class Line:
    point: Point
    bench: str
    figures: list = field(default_factory=list)
    reason: str = ""           # why some or all figures have no value
    netlist: str = ""
    start: str = ""
    seconds: float = 0.0
    skipped: str = ""          # a bench that was not run, and why
    printed: str = ""          # a bench with no row yet: what signoff read from it
    inputs: dict | None = None # digest of the circuit and bench files when the run started

    def status(self):
        if self.skipped:
            return "not run"
        if not self.figures and self.printed:
            return "no row"
        if any(not f.values for f in self.figures) or not self.figures:
            return "no value"
        if any(f.misses() and not f.row.stretch for f in self.figures):
            return "MISS"
        return "met"


def read_run(out, point, bench, rows):
    """The Line of one run, from OUT/POINT/BENCH{,.log,.json}; raises CrossingsError when the
    run folder or its values.csv is missing or garbled and signoff gave no reason for it."""
    base = os.path.join(out, point.key)
    meta_path = os.path.join(base, bench + ".json")
    try:
        with open(meta_path) as f:
            meta = json.load(f)
        start, seconds, rc = meta["start"], float(meta["seconds"]), int(meta["rc"])
    except FileNotFoundError:
        raise CrossingsError("%s is missing: %s was not run at %s" % (meta_path, bench, point.key)) from None
    except (ValueError, KeyError, TypeError) as e:
        raise CrossingsError("%s is garbled: %s" % (meta_path, e)) from None
    try:
        with open(os.path.join(base, bench + ".log"), errors="replace") as f:
            slog = f.read()
    except FileNotFoundError:
        raise CrossingsError("%s.log is missing in %s" % (bench, base)) from None
    run_dir = os.path.join(base, bench)
    line = Line(point, bench, start=start, seconds=seconds, inputs=meta.get("inputs"))
    values_path = os.path.join(run_dir, "spec", "values.csv")
    if os.path.exists(values_path) or rc == 0:
        values = read_values(values_path)      # garbled, or missing after a clean exit: fails
    else:
        logs = _bench_logs(run_dir, bench)
        line.reason = failure_reason(slog, _bench_logs(run_dir, bench, deep=True), bench)
        voided = voided_figures(logs, rows)
        if voided:
            line.reason += "; printed before it stopped, not judged: " + voided
        line.netlist = with_drawn(netlist_of([], slog), run_dir)
        line.figures = [Figure(r, [], "") for r in rows]
        return line
    line.netlist = with_drawn(netlist_of(values, slog), run_dir)
    gave, said = signoff_said(slog, bench)
    if not rows:
        if gave:
            line.printed = said
        else:
            line.reason = failure_reason(slog, _bench_logs(run_dir, bench, deep=True), bench)
        return line
    logged = None
    for r in rows:
        got = [v["value"] for v in values if v["row"] == r.name]
        if got:
            line.figures.append(Figure(r, got, "values.csv"))
            continue
        if r.samples and signoff_said(slog, bench)[0]:
            if logged is None:
                logged = {}
                for text in _bench_logs(run_dir, bench):
                    for k, v in log_figures(text).items():
                        logged.setdefault(k, []).extend(v)
            line.figures.append(Figure(r, logged.get(r.figure, []), "bench log"))
        else:
            line.figures.append(Figure(r, [], ""))
    if any(not f.values for f in line.figures):
        logs = _bench_logs(run_dir, bench)
        line.reason = failure_reason(slog, _bench_logs(run_dir, bench, deep=True), bench)
        voided = voided_figures(logs, [f.row for f in line.figures if not f.values])
        if voided:
            line.reason += "; printed before it stopped, not judged: " + voided
    return line


def voided_figures(bench_logs, rows):
    """What a failed run printed under its rows' kin (dc_gain_0_db beside dc_gain_db), for the
    reader: signoff voided these values, and they judge nothing."""
    stems = {r.figure.rsplit("_", 1)[0] if "_" in r.figure else r.figure for r in rows}
    own = {r.figure for r in rows}      # a figure printed after a failed step may be stale
    got = {}
    for text in bench_logs:
        for k, v in log_figures(text).items():
            if k not in own and any(k.startswith(st + "_") for st in stems):
                got.setdefault(k, []).extend(v)
    return ", ".join("%s %s" % (k, " / ".join(_num(x) for x in v)) for k, v in got.items())


# --- the table ------------------------------------------------------------------------------

def _num(v):
    return "%.4g" % v


def figures_text(line):
    """One cell: each row's figure against its limit, misses in capitals."""
    if line.status() == "no row":
        return "no row yet; printed: " + line.printed
    parts = []
    for f in line.figures:
        r = f.row
        unit = (" " + r.unit) if r.unit else ""
        name = r.name + (" (stretch)" if r.stretch else "")
        if not f.values:
            parts.append("%s: no value (limit %s%s)" % (name, r.limit_text(), unit))
            continue
        vals = " / ".join(_num(v) for v in f.values)
        mark = ""
        if f.misses():
            mark = " miss, gates nothing" if r.stretch else " **MISS**"
        src = " [bench log]" if f.source == "bench log" else ""
        parts.append("%s %s%s (%s)%s%s" % (name, vals, unit, r.limit_text(), mark, src))
    return "; ".join(parts)


def result_text(line):
    s = line.status()
    if s == "not run":
        return "not run: " + line.skipped
    if s == "met":
        return "met"
    if s == "no row":
        return "no row to judge yet"
    out = []
    missed = ["%s %s%s (%s)" % (f.row.name, " / ".join(_num(v) for v in f.misses()),
                                (" " + f.row.unit) if f.row.unit else "", f.row.limit_text())
              for f in line.figures if f.misses() and not f.row.stretch]
    if missed:
        out.append("**MISS**: " + ", ".join(missed))
    if s == "no value":
        out.append("**no value**: " + (line.reason or "no figure printed"))
    return "; ".join(out)


def _cell(text):
    return text.replace("\n", " ").replace("|", "/")


def point_label(p, corners):
    c = corners.get(p.corner, {})
    res, cap = c.get("res", "typ"), c.get("cap", "typ")
    pas = res if res == cap else "res %s, cap %s" % (res, cap)
    return "%s (%s), %s, %.2f V, %g C, IBIAS %g x 20 uA" % (
        c.get("process", "?"), pas, p.corner, p.vdd, p.temp, p.ibias_k)


def render(lines, config, run_info, generator="crossings/crossings.py"):
    """The reStructuredText table of every line."""
    corners = {c["name"]: c for c in config["corner"]}
    starts = sorted(l.start for l in lines if l.start)
    dates = sorted({s[:10] for s in starts})
    netlists = sorted({l.netlist for l in lines if l.netlist})
    counts = {}
    for l in lines:
        if not l.skipped:
            counts[l.status()] = counts.get(l.status(), 0) + 1
    title = "Crossings: each block's shortest bench across the range"
    out = [
        ".. This file is generated by %s (make crossings) from the runs in %s." % (generator, run_info.get("out", OUT)),
        "   Do not edit it by hand: run the target again.",
        "",
        title,
        "=" * len(title),
        "",
        "Generated by ``%s`` from ``signoff sim %s BENCH --corner C --at vdd=V --at temp=T"
        " [--at ibias_k=K] --samples 0``, one run a point and bench, one ngspice thread a run."
        % (generator, run_info.get("config", CONFIG)),
        "This is a record of runs outside CI, not a sign-off: signoff judges the locked corners"
        " alone (tt, ss_hot, ss_cold, ff_cold).",
        "",
        "- Run on (UTC): %s." % (", ".join(dates) if dates else "no run"),
        "- Netlist: %s." % (", ".join(netlists) if netlists else "unknown"),
        "- Runs: %d (%s)." % (sum(counts.values()), ", ".join("%d %s" % (n, k) for k, n in sorted(counts.items()))),
    ]
    if run_info.get("wall_s") is not None:
        added = sum(l.seconds for l in lines)
        if run_info.get("resume"):
            out.append("- Wall time: the last invocation (--resume: runs with a record kept) took"
                       " %.0f s with %s runs at once; %.0f s from the first run's start to the last"
                       " run's end; %.0f s of runs added up."
                       % (run_info["wall_s"], run_info.get("jobs", "?"), span_s(lines), added))
        else:
            out.append("- Wall time of the whole run: %.0f s with %s runs at once; %.0f s of runs added up."
                       % (run_info["wall_s"], run_info.get("jobs", "?"), added))
    if run_info.get("source"):
        out.append("- Circuit: %s." % run_info["source"])
    versions = inputs_text(lines)
    if versions:
        out.append("- Circuit and bench files: %s." % versions)
    elif "changed" in run_info:
        ch = run_info["changed"]
        out.append("- Circuit and bench files: %s." % (
            "unchanged from the first run to the last" if not ch else
            "changed while the runs went on, so runs may differ in circuit: " + ", ".join(ch)))
    skipped = {}
    for l in lines:
        if l.skipped:
            skipped.setdefault((l.bench, l.skipped), []).append(l.point.key)
    for (bench, why), keys in skipped.items():
        n = len({l.point.key for l in lines})
        where = "any point" if len(keys) == n else ", ".join(keys)
        out.append("- %s: not run at %s: %s." % (bench, where, why))
    ib = [l for l in lines if l.point.ibias_only]
    if ib and not [l for l in ib if l.bench == "comp"]:
        out.append("- comp is not run at the IBIAS points: it builds its own decks from the"
                   " sub-ADC, which IBIAS does not feed.")
    out += [
        "- Limits are the locked rows' (signoff/stage.limits.toml) and the project's own"
        " (signoff/stage.toml). A figure outside its limit reads **MISS**; a stretch row's miss"
        " gates nothing. Rows that ask for mismatch samples (the comparator's) are left out of"
        " values.csv by --samples 0: their figure is the bench's own printed line, marked"
        " [bench log], from one run without mismatch.",
        "- A run that gave no figure reads **no value** with signoff's reason and the bench's own"
        " error line.",
        "",
    ]
    bad = [l for l in lines if l.status() in ("MISS", "no value")]
    out += ["Misses and runs with no value", "-" * 29, ""]
    if not bad:
        out += ["None: every run gave its figures within the limits.", ""]
    for l in bad:
        out.append("- %s, %s: %s" % (_cell(point_label(l.point, corners)), l.bench, _cell(result_text(l))))
    if bad:
        out.append("")
    for group in dict.fromkeys(l.point.group for l in lines if not l.skipped):
        out += [group, "-" * len(group), "",
                ".. list-table::", "   :header-rows: 1", "   :widths: 22 8 52 14 8", "",
                "   * - Point", "     - Bench", "     - Figures (limit)", "     - Result", "     - Run"]
        for l in (x for x in lines if x.point.group == group and not x.skipped):
            run = "%.0f s, %s" % (l.seconds, l.netlist) if not l.skipped else "-"
            out += ["   * - " + _cell(point_label(l.point, corners)),
                    "     - " + l.bench,
                    "     - " + (_cell(figures_text(l)) if not l.skipped else "-"),
                    "     - " + _cell(result_text(l)),
                    "     - " + _cell(run)]
        out.append("")
    return "\n".join(out)


# --- running --------------------------------------------------------------------------------

def plan(config, root=ROOT, benches=None, where=None):
    """(point, bench, skipped reason) for every line of the table, in its order; benches (names)
    and where (substrings of point keys) narrow it to a part of the crossings."""
    names = {b["name"] for b in config["bench"]}
    corners = {c["name"] for c in config["corner"]}
    for b in benches or ():
        if b not in BENCHES:
            raise CrossingsError("bench %s is not one of the crossings' benches" % b)
    out = []
    for p in points():
        if p.corner not in corners:
            raise CrossingsError("corner %s is not in the configuration" % p.corner)
        if where and not any(w in p.key for w in where):
            continue
        for b in BENCHES:
            if benches and b not in benches:
                continue
            if b in PASSIVES_ONLY and not p.passives:
                continue
            if b == "sampler" and not os.path.exists(os.path.join(root, SAMPLER_DECK)):
                out.append((p, b, "%s does not exist yet" % SAMPLER_DECK))
                continue
            if p.ibias_only and not feeds_ibias(config, b, root):
                continue           # comp builds its own decks without IBIAS: nothing to vary
            if b not in names:
                raise CrossingsError("bench %s is not in the configuration" % b)
            out.append((p, b, ""))
    return out


def run_one(point, bench, config_path, out, signoff="signoff", root=ROOT):
    base = os.path.join(out, point.key)
    os.makedirs(base, exist_ok=True)
    cmd = [signoff, "sim", config_path, bench, "--corner", point.corner] + point.at_args() + \
          ["--samples", "0", "-j", "1", "--out", os.path.join(base, bench)]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    inputs = inputs_digest(root)
    t0 = time.time()
    start = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    with open(os.path.join(base, bench + ".log"), "w") as log:
        rc = subprocess.call(cmd, cwd=root, stdout=log, stderr=subprocess.STDOUT, env=env)
    meta = {"cmd": cmd, "start": start, "seconds": round(time.time() - t0, 1), "rc": rc,
            "inputs": inputs}
    with open(os.path.join(base, bench + ".json"), "w") as f:
        json.dump(meta, f, indent=1)
    return meta


def _done(out, point, bench):
    try:
        with open(os.path.join(out, point.key, bench + ".json")) as f:
            json.load(f)
        return True
    except (FileNotFoundError, ValueError):
        return False


def inputs_digest(root=ROOT):
    """A short digest of each file the benches read (circuits, benches, signoff), by path."""
    out = {}
    for d in ("circuits", "benches", "signoff"):
        for base, dirs, files in os.walk(os.path.join(root, d)):
            dirs[:] = sorted(x for x in dirs if x != "__pycache__")
            for name in sorted(files):
                if name.endswith(".pyc"):
                    continue
                path = os.path.join(base, name)
                with open(path, "rb") as f:
                    out[os.path.relpath(path, root)] = hashlib.sha256(f.read()).hexdigest()[:12]
    return out


def span_s(lines):
    """Seconds from the earliest run's start to the latest run's end (start plus its seconds)."""
    runs = [l for l in lines if l.start]
    if not runs:
        return 0.0
    t = [(datetime.datetime.fromisoformat(l.start).timestamp(), l.seconds) for l in runs]
    return max(a + b for a, b in t) - min(a for a, _ in t)


def inputs_text(lines):
    """What the runs' own digests of the circuit and bench files say: one version for all, or the
    files that differ and whether each bench's runs saw one version; "" when no run has one."""
    runs = [l for l in lines if not l.skipped]
    have = [l for l in runs if l.inputs is not None]
    if not have:
        return ""
    key = lambda d: tuple(sorted(d.items()))
    versions = {key(l.inputs) for l in have}
    text = []
    if len(versions) == 1:
        text.append("one version for every run that recorded it")
    else:
        files = sorted(f for f in {f for l in have for f in l.inputs}
                       if len({l.inputs.get(f) for l in have}) > 1)
        per_bench = {}
        for l in have:
            per_bench.setdefault(l.bench, set()).add(key(l.inputs))
        mixed = sorted(b for b, v in per_bench.items() if len(v) > 1)
        text.append("%d versions, which differ in %s; %s" % (
            len(versions), ", ".join(files),
            "each bench's runs saw one version" if not mixed else
            "the runs of %s saw more than one" % ", ".join(mixed)))
    if len(have) < len(runs):
        text.append("not recorded for %d runs" % (len(runs) - len(have)))
    return "; ".join(text)


def changed_inputs(before, after):
    """The files added, removed or changed between two digests."""
    return sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))


def run_all(lines, config_path, out, jobs, resume=False, signoff="signoff", root=ROOT):
    """Every run of the plan's lines, at most jobs at once; the wall time in seconds."""
    todo = [(p, b) for p, b, skip in lines if not skip]
    notes = {}
    for p, b, skip in lines:
        if skip:
            notes.setdefault((b, skip), []).append(p.key)
    for (b, skip), keys in notes.items():
        print("crossings: note: %s not run at %d points: %s" % (b, len(keys), skip), flush=True)
    if resume:
        todo = [(p, b) for p, b in todo if not _done(out, p, b)]
    todo.sort(key=lambda pb: ORDER.get(pb[1], 9))
    lock = threading.Lock()
    count = [0]

    def one(pb):
        meta = run_one(pb[0], pb[1], config_path, out, signoff, root)
        with lock:
            count[0] += 1
            print("crossings: [%d/%d] %s %s: exit %d, %.0f s"
                  % (count[0], len(todo), pb[0].key, pb[1], meta["rc"], meta["seconds"]), flush=True)

    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for _ in pool.map(one, todo):
            pass
    return time.time() - t0


def snapshot(rev, config_path, tree):
    """The committed tree of rev in folder tree (git archive), with the configuration copied
    in from the working tree when the commit lacks it; returns the full commit id."""
    try:
        commit = subprocess.check_output(["git", "-C", ROOT, "rev-parse", "--verify", rev + "^{commit}"],
                                         text=True).strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise CrossingsError("no commit %s in %s" % (rev, ROOT)) from None
    shutil.rmtree(tree, ignore_errors=True)
    os.makedirs(tree)
    arc = subprocess.Popen(["git", "-C", ROOT, "archive", commit], stdout=subprocess.PIPE)
    tar = subprocess.call(["tar", "-x", "-C", tree], stdin=arc.stdout)
    arc.stdout.close()
    if arc.wait() or tar:
        raise CrossingsError("git archive %s into %s failed" % (commit, tree))
    dst = os.path.join(tree, config_path)
    if not os.path.exists(dst):
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, config_path), dst)
    # the drawn ota's GDS is a build product (never committed): draw it in the copy, or every
    # run there stops on the missing layout
    if subprocess.call(["make", "-C", tree, "layout"], stdout=subprocess.DEVNULL):
        raise CrossingsError("make layout failed in %s" % tree)
    return commit


def build_table(config, out, planned):
    """The table's lines from the runs in out, for the plan recorded by the run."""
    by_key = {p.key: p for p in points()}
    lines = []
    for key, b, skip in planned:
        if key not in by_key:
            raise CrossingsError("the recorded plan names an unknown point %s" % key)
        p = by_key[key]
        if skip:
            lines.append(Line(p, b, skipped=skip))
        else:
            lines.append(read_run(out, p, b, rows_of(config, b)))
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["run", "table"])
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--rst", default=RST)
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--commit", help="run on this commit's tree (git archive into OUT/tree), "
                    "not on the working tree")
    ap.add_argument("--resume", action="store_true", help="skip runs that have a record already")
    ap.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    ap.add_argument("--benches", help="comma-separated benches to run (default: all five)")
    ap.add_argument("--where", help="comma-separated substrings of point keys to run (default: all)")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= MAX_JOBS:
        ap.error("--jobs must be 1 to %d" % MAX_JOBS)
    out = a.out if os.path.isabs(a.out) else os.path.join(ROOT, a.out)
    info_path = os.path.join(out, "run.json")
    try:
        if a.what == "run":
            os.makedirs(out, exist_ok=True)
            root, source = ROOT, "the working tree as each run found it"
            if a.commit:
                root = os.path.join(out, "tree")
                commit = snapshot(a.commit, a.config, root)
                source = "commit %s, from a copy of its tree (git archive), not the working tree" % commit[:12]
            config = load_config(a.config, root)
            planned = plan(config, root, a.benches.split(",") if a.benches else None,
                           a.where.split(",") if a.where else None)
            if not planned:
                raise CrossingsError("--benches and --where leave nothing to run")
            before = inputs_digest(root)
            wall = run_all(planned, a.config, out, a.jobs, a.resume, a.signoff, root)
            changed = changed_inputs(before, inputs_digest(root))
            with open(info_path, "w") as f:
                json.dump({"wall_s": round(wall, 1), "jobs": a.jobs, "config": a.config,
                           "out": a.out, "root": root, "source": source, "resume": a.resume,
                           "changed": changed, "inputs": before,
                           "plan": [[p.key, b, skip] for p, b, skip in planned]}, f, indent=1)
        try:
            with open(info_path) as f:
                info = json.load(f)
            root, planned = info["root"], info["plan"]
        except FileNotFoundError:
            raise CrossingsError("%s is missing: nothing was run" % info_path) from None
        except (ValueError, KeyError, TypeError) as e:
            raise CrossingsError("%s is garbled: %s" % (info_path, e)) from None
        config = load_config(info.get("config", a.config), root)
        lines = build_table(config, out, planned)
    except CrossingsError as e:
        print("crossings: error: %s" % e, file=sys.stderr)
        return 2
    text = render(lines, config, info)
    rst = a.rst if os.path.isabs(a.rst) else os.path.join(ROOT, a.rst)
    with open(rst, "w") as f:
        f.write(text)
    bad = [l for l in lines if l.status() == "no value"]
    miss = [l for l in lines if l.status() == "MISS"]
    print("crossings: %d lines, %d missed, %d with no value; table in %s"
          % (len(lines), len(miss), len(bad), a.rst))
    for l in miss + bad:
        print("  %s %s: %s" % (l.point.key, l.bench, result_text(l)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
