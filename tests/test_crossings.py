"""crossings/crossings.py: reading the runs and writing the table (the case runs are in
tests/cases/crossings: a failed ota_ac with its own error line, a settle met with a stretch miss,
a comparator whose rows come from its log, and a comparator run that signoff voided)."""
import dataclasses
import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import crossings as C  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")
RUNS = os.path.join(CASES, "runs")
PLAN = [["typ_ff_1.08v_85c", "ota_ac", ""], ["typ_ff_1.08v_85c", "settle", ""],
        ["typ_ff_1.08v_85c", "comp", ""], ["ss_bcs_1.08v_85c", "ota_ac", ""],
        ["ss_bcs_1.08v_85c", "settle", ""], ["ss_bcs_1.08v_85c", "comp", ""],
        ["ss_bcs_1.08v_85c", "sampler", "benches/sampler.sp does not exist yet"]]


@pytest.fixture(scope="module")
def config():
    return C.load_config("config.toml", CASES)


@pytest.fixture(scope="module")
def lines(config):
    return C.build_table(config, RUNS, PLAN)


def line(lines, key, bench):
    (l,) = [x for x in lines if x.point.key == key and x.bench == bench]
    return l


# --- the configuration -----------------------------------------------------------------------

def test_config_follows_include(config):
    assert [c["name"] for c in config["corner"]] == ["tt", "typ_ff", "ss_bcs"]
    (g,) = C.rows_of(config, "ota_ac")
    assert (g.name, g.figure, g.min, g.max, g.unit) == ("dc_gain", "dc_gain_db", 74, None, "dB")
    s = C.rows_of(config, "settle")
    assert [(r.name, r.max, r.stretch) for r in s] == [("settling", 0.5, False),
                                                       ("settling_10ns", 0.5, True)]
    (p,) = C.rows_of(config, "comp")
    assert (p.min, p.max, p.samples) == (-125, 125, True)


def test_config_missing_or_garbled_fails(tmp_path):
    with pytest.raises(C.CrossingsError):
        C.load_config("nothere.toml", str(tmp_path))
    (tmp_path / "bad.toml").write_text("include = [\n")
    with pytest.raises(C.CrossingsError):
        C.load_config("bad.toml", str(tmp_path))
    (tmp_path / "loop.toml").write_text('include = "loop.toml"\n')
    with pytest.raises(C.CrossingsError):
        C.load_config("loop.toml", str(tmp_path))


def test_project_config_adds_crossing_corners_once():
    cfg = C.load_config(C.CONFIG)
    names = [c["name"] for c in cfg["corner"]]
    assert len(names) == len(set(names))                      # the locked corners once
    assert {"tt", "ss_hot", "ss_cold", "ff_cold"} <= set(names)
    own = {c["name"]: c for c in cfg["corner"]}
    for proc in C.PROCESSES:
        c = own["typ_" + proc]
        assert c["process"] == proc and "res" not in c and "cap" not in c
        assert c["params"]["ibias_k"] == 1.0
    assert (own["ss_bcs"]["process"], own["ss_bcs"]["res"], own["ss_bcs"]["cap"]) == ("ss", "bcs", "bcs")
    assert (own["ff_wcs"]["process"], own["ff_wcs"]["res"], own["ff_wcs"]["cap"]) == ("ff", "wcs", "wcs")
    gains = C.rows_of(cfg, "ota_ac")     # dc_gain and the project's dc_gain_ff_hot_low
    assert "dc_gain" in {g.name for g in gains} and all(g.min == 74 for g in gains)
    for p, b, skip in C.plan(cfg):
        assert p.corner in names


# --- the points ------------------------------------------------------------------------------

def test_points():
    P = C.points()
    assert len(P) == len({p.key for p in P}) == 28
    typ = [(p.corner, p.vdd, p.temp) for p in P if p.corner.startswith("typ_")]
    assert len(typ) == 20
    assert ("typ_sf", 1.32, -20) in typ and ("typ_fs", 1.08, 85) in typ
    pas = [(p.corner, p.vdd, p.temp) for p in P if p.corner in ("ss_bcs", "ff_wcs")]
    assert pas == [("ss_bcs", 1.08, 85), ("ss_bcs", 1.08, -20),
                   ("ff_wcs", 1.08, 85), ("ff_wcs", 1.32, -20)]
    ib = [(p.corner, p.vdd, p.temp, p.ibias_k) for p in P if p.ibias_only]
    assert ib == [("tt", 1.2, 27, 0.9), ("tt", 1.2, 27, 1.1),
                  ("ss_hot", 1.08, 85, 0.9), ("ss_hot", 1.08, 85, 1.1)]
    assert all(p.ibias_k == 1.0 for p in P if not p.ibias_only)


def test_at_args():
    p = C.Point("k", "g", "ss_hot", 1.08, 85, 0.9, True)
    assert p.at_args() == ["--at", "vdd=1.08", "--at", "temp=85", "--at", "ibias_k=0.9"]
    q = C.Point("k", "g", "typ_ff", 1.32, -20)
    assert q.at_args() == ["--at", "vdd=1.32", "--at", "temp=-20"]


def test_feeds_ibias(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n.include ../circuits/stage.spice\n.include stage_tb.inc\n")
    (tmp_path / "b.sp").write_text("* b\n.include ../circuits/stage.spice\n* sources.inc is not here\n")
    cfg = {"bench": [{"name": "a", "deck": "a.sp"}, {"name": "b", "deck": "b.sp"},
                     {"name": "comp", "command": "python3 benches/comp.py"}]}
    assert C.feeds_ibias(cfg, "a", str(tmp_path))
    assert not C.feeds_ibias(cfg, "b", str(tmp_path))
    assert not C.feeds_ibias(cfg, "comp", str(tmp_path))


# --- limits ------------------------------------------------------------------------------------

def row(mn=None, mx=None, stretch=False):
    return C.Row("r", "b", "f", mn, mx, "", stretch, False)


def test_limits_at_least():
    r = row(mn=74)
    assert r.holds(74) and r.holds(80.1)
    assert not r.holds(37)                # half the limit
    assert not r.holds(73.99)
    assert not r.holds(-80)               # a sign slip
    assert r.limit_text() == ">= 74"


def test_limits_at_most():
    r = row(mx=0.5)
    assert r.holds(0.5) and r.holds(0.25)
    assert not r.holds(1.0)               # twice the limit
    assert r.limit_text() == "<= 0.5"


def test_limits_range_both_signs():
    r = row(mn=-125, mx=125)
    assert r.holds(-4.15) and r.holds(4.15) and r.holds(-125) and r.holds(125)
    assert not r.holds(-130) and not r.holds(130)
    assert r.limit_text() == "-125 to 125"


@pytest.mark.parametrize("vals", [[80.0, 60.0], [60.0, 80.0]])
def test_a_miss_in_either_order(vals):
    f = C.Figure(row(mn=74), vals, "values.csv")
    assert f.misses() == [60.0]
    l = C.Line(C.points()[0], "ota_ac", [f])
    assert l.status() == "MISS"
    assert C.result_text(l) == "**MISS**: r 60 (>= 74)"


# --- values.csv and logs -----------------------------------------------------------------------

def test_values_known():
    v = C.read_values(os.path.join(RUNS, "typ_ff_1.08v_85c", "settle", "spec", "values.csv"))
    assert v == [{"row": "settling", "where": "typ_ff temp=85.0 vdd=1.08", "value": 0.019,
                  "unit": "mV", "netlist": "schematic"},
                 {"row": "settling_10ns", "where": "typ_ff temp=85.0 vdd=1.08", "value": 3.09,
                  "unit": "mV", "netlist": "schematic"}]


def test_values_missing_fails(tmp_path):
    with pytest.raises(C.CrossingsError, match="missing"):
        C.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("text", [
    "",                                                            # empty
    "row,where,value\nsettling,tt,0.1\n",                          # a column short
    "where,row,value,unit,netlist\ntt,settling,0.1,mV,schematic\n",  # columns swapped
    "row,where,value,unit,netlist\nsettling,tt,n/a,mV,schematic\n",  # not a number
    "row,where,value,unit,netlist\nsettling,tt,0.1,mV\n",          # a field short
    "row,where,value,unit,netlist\n,tt,0.1,mV,schematic\n",        # no row name
])
def test_values_garbled_fails(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(C.CrossingsError, match="garbled"):
        C.read_values(str(p))


def test_log_figures():
    got = C.log_figures("a = 1\nthr_p_err_mv = -4.15\n x_ns = 2.5e-1 \nnote = high\n"
                        "state vin = 0 V: hold\na = 3\n")
    assert got == {"a": [1.0, 3.0], "thr_p_err_mv": [-4.15], "x_ns": [0.25]}


# --- the lines and the table -------------------------------------------------------------------

def test_failed_run_is_no_value_with_reason(lines):
    l = line(lines, "typ_ff_1.08v_85c", "ota_ac")
    assert l.status() == "no value"
    # signoff's words once (the bench's own line is among them), no path, and what the bench
    # printed before it stopped, marked as not judged
    assert l.reason == ("ngspice: ERROR: operating point is -0.0014 mV (diff) and -2.37 mV (cm)"
                        " from the hold state and 1 more; printed before it stopped, not judged:"
                        " dc_gain_0_db 62.85, dc_gain_p05_db 60.11")
    assert C.result_text(l).startswith("**no value**: ngspice: ERROR: operating point")
    assert C.figures_text(l) == "dc_gain: no value (limit >= 74 dB)"
    assert l.netlist == "schematic"


def test_met_with_stretch_miss(lines):
    l = line(lines, "typ_ff_1.08v_85c", "settle")
    assert l.status() == "met"
    assert C.figures_text(l) == ("settling 0.019 mV (<= 0.5); "
                                 "settling_10ns (stretch) 3.09 mV (<= 0.5) miss, gates nothing")
    assert C.result_text(l) == "met"


def test_miss(lines):
    l = line(lines, "ss_bcs_1.08v_85c", "settle")
    assert l.status() == "MISS"
    assert C.result_text(l) == "**MISS**: settling 0.6 mV (<= 0.5)"
    assert C.figures_text(l).startswith("settling 0.6 mV (<= 0.5) **MISS**; ")


def test_at_the_limit_is_met(lines):
    l = line(lines, "ss_bcs_1.08v_85c", "ota_ac")
    assert l.status() == "met"
    assert C.figures_text(l) == "dc_gain 74.3 dB (>= 74)"
    assert (l.start, l.seconds) == ("2026-12-24T00:10:00+00:00", 80.0)


def test_sample_rows_from_the_bench_log(lines):
    l = line(lines, "typ_ff_1.08v_85c", "comp")
    assert l.status() == "met"
    assert C.figures_text(l) == "comp_redundancy_p -4.15 mV (-125 to 125) [bench log]"
    assert l.netlist == "schematic"


def test_voided_run_gives_no_log_figure(lines):
    # the log holds thr_p_err_mv = -3.1 from before the failure: signoff voided the run
    l = line(lines, "ss_bcs_1.08v_85c", "comp")
    assert l.status() == "no value"
    assert l.figures[0].values == []
    assert l.reason == ("command: exit code 1; Error: the hold run's simulation failed "
                        "(timestep too small)")


def test_render(config, lines):
    info = {"wall_s": 3723.0, "jobs": 2, "config": "config.toml", "out": "runs",
            "source": "commit 0123456789ab, from a copy of its tree", "changed": []}
    text = C.render(lines, config, info)
    first = text.splitlines()[0]
    assert first.startswith(".. This file is generated by crossings/crossings.py")
    assert "- Run on (UTC): 2026-12-23, 2026-12-24." in text
    assert ("Misses and runs with no value\n-----------------------------\n\n"
            "- ff (typ), typ_ff, 1.08 V, 85 C, IBIAS 1 x 20 uA, ota_ac: **no value**: ") in text
    assert "- ss (bcs), ss_bcs, 1.08 V, 85 C, IBIAS 1 x 20 uA, settle: **MISS**: settling 0.6 mV (<= 0.5)\n" in text
    assert "- Netlist: schematic." in text
    assert "- Circuit: commit 0123456789ab, from a copy of its tree.\n" in text
    assert "- Runs: 6 (1 MISS, 3 met, 2 no value)." in text
    assert "- sampler: not run at ss_bcs_1.08v_85c: benches/sampler.sp does not exist yet." in text
    assert "- Wall time of the whole run: 3723 s with 2 runs at once; 443 s of runs added up." in text
    assert ("   * - ff (typ), typ_ff, 1.08 V, 85 C, IBIAS 1 x 20 uA\n"
            "     - ota_ac\n"
            "     - dc_gain: no value (limit >= 74 dB)\n"
            "     - **no value**: ngspice: ERROR: operating point is -0.0014 mV (diff) and"
            " -2.37 mV (cm) from the hold state and 1 more; printed before it stopped, not judged:"
            " dc_gain_0_db 62.85, dc_gain_p05_db 60.11\n"
            "     - 41 s, schematic") in text
    assert "   * - ss (bcs), ss_bcs, 1.08 V, 85 C, IBIAS 1 x 20 uA\n     - settle\n" in text
    assert "build/cross" not in text      # signoff's paths are left out of the reasons
    assert "     - sampler" not in text


def test_missing_run_fails(config, tmp_path):
    with pytest.raises(C.CrossingsError, match="was not run"):
        C.build_table(config, str(tmp_path), [["typ_ff_1.08v_85c", "ota_ac", ""]])


def test_values_missing_after_a_clean_exit_fails(config, tmp_path):
    src = os.path.join(RUNS, "ss_bcs_1.08v_85c")
    dst = tmp_path / "ss_bcs_1.08v_85c"
    shutil.copytree(src, dst)
    os.remove(dst / "ota_ac" / "spec" / "values.csv")
    with pytest.raises(C.CrossingsError, match="missing"):
        C.build_table(config, str(tmp_path), [["ss_bcs_1.08v_85c", "ota_ac", ""]])


def test_garbled_values_fail_the_table(config, tmp_path):
    dst = tmp_path / "ss_bcs_1.08v_85c"
    shutil.copytree(os.path.join(RUNS, "ss_bcs_1.08v_85c"), dst)
    (dst / "settle" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsettling,x,??,mV,schematic\n")
    with pytest.raises(C.CrossingsError, match="garbled"):
        C.build_table(config, str(tmp_path), [["ss_bcs_1.08v_85c", "settle", ""]])


def test_garbled_record_fails(config, tmp_path):
    dst = tmp_path / "ss_bcs_1.08v_85c"
    shutil.copytree(os.path.join(RUNS, "ss_bcs_1.08v_85c"), dst)
    (dst / "ota_ac.json").write_text(json.dumps({"start": "x"}))
    with pytest.raises(C.CrossingsError, match="garbled"):
        C.build_table(config, str(tmp_path), [["ss_bcs_1.08v_85c", "ota_ac", ""]])


def test_table_command_without_runs_fails(tmp_path):
    rc = C.main(["table", "--out", str(tmp_path), "--rst", str(tmp_path / "t.rst")])
    assert rc == 2 and not (tmp_path / "t.rst").exists()


def test_table_command(tmp_path):
    out = tmp_path / "runs"
    shutil.copytree(RUNS, out)
    (out / "run.json").write_text(json.dumps({
        "wall_s": 100.0, "jobs": 2, "config": "config.toml", "out": "runs", "root": CASES,
        "source": "the working tree", "changed": [], "plan": PLAN}))
    rst = tmp_path / "t.rst"
    rc = C.main(["table", "--out", str(out), "--rst", str(rst)])
    assert rc == 1                        # two runs gave no value
    assert rst.read_text().startswith(".. This file is generated by crossings/crossings.py")


def test_bench_without_a_row(tmp_path):
    base = tmp_path / "typ_ss_1.08v_-20c"
    (base / "sampler" / "spec").mkdir(parents=True)
    (base / "sampler" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (base / "sampler.json").write_text(json.dumps({"start": "2026-12-23T05:00:00+00:00",
                                                   "seconds": 20, "rc": 0}))
    (base / "sampler.log").write_text("sampler typ_ss temp=-20.0 vdd=1.08: sndr_db=37.9, hd3_dbc=-39.8\n")
    cfg = {"corner": [], "bench": [{"name": "sampler", "deck": "benches/sampler.sp"}], "spec": []}
    (l,) = C.build_table(cfg, str(tmp_path), [["typ_ss_1.08v_-20c", "sampler", ""]])
    assert l.status() == "no row"
    assert C.figures_text(l) == "no row yet; printed: sndr_db=37.9, hd3_dbc=-39.8"
    (base / "sampler.log").write_text("sampler typ_ss temp=-20.0 vdd=1.08: ngspice: exit code 1\n")
    (l,) = C.build_table(cfg, str(tmp_path), [["typ_ss_1.08v_-20c", "sampler", ""]])
    assert l.status() == "no value" and l.reason == "ngspice: exit code 1"


def test_plan_without_the_sampler_deck(tmp_path):
    cfg = C.load_config(C.CONFIG)
    planned = C.plan(cfg, str(tmp_path))
    skipped = [(p.key, b) for p, b, skip in planned if skip]
    assert len(skipped) == 28 and all(b == "sampler" for _, b in skipped)
    ran = [(p, b) for p, b, skip in planned if not skip]
    assert len(ran) == 20 * 4 + 4 * 5 + 4 * 3
    assert not [p for p, b in ran if p.ibias_only and b == "comp"]
    noise = sorted(p.key for p, b in ran if b == "noise")
    assert noise == ["ff_wcs_1.08v_85c", "ff_wcs_1.32v_-20c", "ss_bcs_1.08v_-20c", "ss_bcs_1.08v_85c"]


def test_signoff_said():
    log = ("ota_ac typ_tt temp=-20.0 vdd=1.08: hop=0.31079..0.81121, dc_gain_db=80.1\n"
           "row dc_gain, met on the schematic: 80.1 dB (at least 74)\n")
    assert C.signoff_said(log, "ota_ac") == (True, "hop=0.31079..0.81121, dc_gain_db=80.1")
    log = "ota_ac typ_ff temp=85.0 vdd=1.08: ngspice: exit code 1; see x/run.log\n"
    assert C.signoff_said(log, "ota_ac") == (False, "ngspice: exit code 1; see x/run.log")
    assert C.signoff_said(log, "loops") == (False, "")


def test_reason_keeps_no_machine_path():
    log = ("comp typ_ff temp=85.0 vdd=1.08: the command of bench comp exited with 1: comp bench"
           " failed: ngspice exited with 1 in /work/x/build/cross/p/comp/spec/comp/w/hold\n")
    own = "doAnalyses: TRAN:  Timestep too small; time = 2.3435e-08: trouble with node \"vrefp\"\n"
    r = C.failure_reason(log, [own], "comp")
    assert r == ("the command of bench comp exited with 1: comp bench failed: ngspice exited with"
                 " 1 in .../hold; doAnalyses: TRAN: Timestep too small; time = 2.3435e-08:"
                 " trouble with node \"vrefp\"")


def test_plan_narrowed_by_bench_and_point(tmp_path):
    cfg = C.load_config(C.CONFIG)
    planned = C.plan(cfg, str(tmp_path), ["ota_ac", "loops"], ["ss_bcs", "typ_ff_1.08v_85c"])
    keys = sorted({(p.key, b) for p, b, skip in planned})
    assert keys == [("ff_wcs_1.08v_85c", b) for b in ()] + sorted(
        [(k, b) for k in ("ss_bcs_1.08v_-20c", "ss_bcs_1.08v_85c", "typ_ff_1.08v_85c") for b in ("loops", "ota_ac")])
    # both orders of the narrowing lists give the same plan
    again = C.plan(cfg, str(tmp_path), ["loops", "ota_ac"], ["typ_ff_1.08v_85c", "ss_bcs"])
    assert sorted({(p.key, b) for p, b, skip in again}) == keys


def test_plan_refuses_an_unknown_bench(tmp_path):
    cfg = C.load_config(C.CONFIG)
    with pytest.raises(C.CrossingsError):
        C.plan(cfg, str(tmp_path), ["ota_dc"])


def test_drawn_cells_named_from_the_run_netlists(tmp_path):
    run = tmp_path / "run"
    (run / "netlists" / "kit").mkdir(parents=True)
    for n in ("ota.spice", "bias.schematic.spice", "comp.schematic.spice"):
        (run / "netlists" / n).write_text("* netlist\n")
    assert C.drawn_of(str(run)) == ["ota"]
    assert C.with_drawn("schematic", str(run)) == "schematic for the other cells, extracted ota"
    assert C.drawn_of(str(tmp_path / "missing")) == []
    assert C.with_drawn("schematic", str(tmp_path / "missing")) == "schematic"


def _with_inputs(lines, digests):
    """Copies of the runs (skipped ones left out) with the given digests, one a run in turn."""
    runs = [l for l in lines if not l.skipped]
    return [dataclasses.replace(l, inputs=digests[i % len(digests)]) for i, l in enumerate(runs)]


def test_inputs_one_version(lines):
    d = {"benches/loops.sp": "aaa", "circuits/ota.spice": "bbb"}
    assert C.inputs_text(_with_inputs(lines, [d])) == "one version for every run that recorded it"


def test_inputs_two_versions_name_the_files_and_the_mixed_benches(lines):
    old = {"benches/loops.sp": "aaa", "circuits/ota.spice": "bbb"}
    new = {"benches/loops.sp": "ccc", "circuits/ota.spice": "bbb", "benches/comp.py": "ddd"}
    for pair in ([old, new], [new, old]):         # both orders give the same text
        runs = _with_inputs(lines, pair)
        text = C.inputs_text(runs)
        assert text.startswith("2 versions, which differ in benches/comp.py, benches/loops.sp; ")
        assert "circuits/ota.spice" not in text
        mixed = sorted({l.bench for l in runs if l.inputs is old} & {l.bench for l in runs if l.inputs is new})
        assert text.endswith("the runs of %s saw more than one" % ", ".join(mixed))


def test_inputs_one_version_a_bench(lines):
    old = {"benches/loops.sp": "aaa"}
    new = {"benches/loops.sp": "ccc"}
    runs = [l for l in lines if not l.skipped]
    first = runs[0].bench
    runs = [dataclasses.replace(l, inputs=old if l.bench == first else new) for l in runs]
    assert C.inputs_text(runs) == ("2 versions, which differ in benches/loops.sp; "
                                   "each bench's runs saw one version")


def test_inputs_not_recorded(lines):
    runs = [l for l in lines if not l.skipped]
    assert C.inputs_text(runs) == ""
    runs[0] = dataclasses.replace(runs[0], inputs={"benches/loops.sp": "aaa"})
    assert C.inputs_text(runs) == ("one version for every run that recorded it; "
                                   "not recorded for %d runs" % (len(runs) - 1))


def test_render_after_resume_gives_the_span_of_all_runs(config, lines):
    info = {"wall_s": 3723.0, "jobs": 2, "config": "config.toml", "out": "runs",
            "source": "the working tree", "changed": [], "resume": True}
    text = C.render(lines, config, info)
    # first start 2026-12-23 03:16:06, last end 2026-12-24 00:15:00 + 12 s: 20 h 59 min 6 s
    assert ("- Wall time: the last invocation (--resume: runs with a record kept) took 3723 s with"
            " 2 runs at once; 75546 s from the first run's start to the last run's end; 443 s of"
            " runs added up.") in text
    assert "Wall time of the whole run" not in text


def test_span_takes_the_latest_end_not_the_latest_start(lines):
    a = dataclasses.replace(lines[0], start="2026-12-23T03:00:00+00:00", seconds=100.0)
    b = dataclasses.replace(lines[1], start="2026-12-23T03:00:10+00:00", seconds=20.0)
    assert C.span_s([a, b]) == C.span_s([b, a]) == 100.0
    assert C.span_s([]) == 0.0
