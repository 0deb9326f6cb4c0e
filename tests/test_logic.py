"""Tests of benches/logic.py: parsing of the Icarus runs, the parameter files, failure paths."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

CASE_OK = """logic_tb: a.params, N = 1024, SKIP = 2, sigma = 0.230 LSB
cal_periods = 4105
weight_lsb = 257.191406
weight_true_lsb = 257.407296
weight_err_lsb = -0.215890
recon_err_before_lsb = 3.0044
recon_err_after_lsb = 0.5668
recon_tol_lsb = 1.4043
periods = 5094
failures = 0
logic_tb.sv:341: $finish called at 254700000 (1ps)
"""


def with_failures(text, n_fail_lines, count):
    fails = "".join("FAIL period %d: dout 12, expected 13\n" % i for i in range(n_fail_lines))
    return fails + text.replace("failures = 0", "failures = %d" % count)


def test_parse_case_known_answer():
    r = logic.parse_case(CASE_OK)
    assert r["failures"] == 0
    assert r["weight_err_lsb"] == pytest.approx(-0.21589)
    assert r["recon_err_before_lsb"] == pytest.approx(3.0044)
    assert r["recon_err_after_lsb"] == pytest.approx(0.5668)
    assert r["cal_periods"] == 4105
    assert logic.parse_case(with_failures(CASE_OK, 2, 2))["failures"] == 2


def test_parse_case_count_must_match_fail_lines():
    for lines, count in ((2, 1), (1, 0), (0, 3)):
        with pytest.raises(logic.BenchError):
            logic.parse_case(with_failures(CASE_OK, lines, count))


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("failures = 0\n", ""),                      # missing
    lambda t: t.replace("failures = 0", "failures = none"),         # garbled
    lambda t: t.replace("failures = 0", "failures = -1"),           # not a count
    lambda t: t.replace("failures = 0", "failures = 0.5"),
    lambda t: t + "failures = 0\n",                                 # printed twice
    lambda t: t.replace("weight_err_lsb = -0.215890", "weight_err_lsb = nan"),
    lambda t: t.replace("recon_err_after_lsb = 0.5668\n", ""),
    lambda t: t.replace("cal_periods = 4105\n", ""),
    lambda t: t[:t.index("recon_err_before")],                      # cut short
    lambda t: "VVP ERROR: %cmp/u operand width mismatch\n" + t,    # a run-time error
    lambda t: "FATAL: logic_tb.sv:120: stage_model: lacks the parameter vref\n" + t,
    lambda t: "",
])
def test_parse_case_refuses_missing_garbled_and_errors(edit):
    with pytest.raises(logic.BenchError):
        logic.parse_case(edit(CASE_OK))


def test_parse_reset():
    assert logic.parse_reset("logic_reset_tb: 0 output bits unknown\nreset_unknowns = 0\n") == 0
    assert logic.parse_reset("reset_unknowns = 30\n") == 30
    for bad in ("", "reset_unknowns = x\n", "reset_unknowns = 1.5\n",
                "reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknown = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_reset(bad)


def test_param_names_are_the_models(tmp_path):
    # the names stage_model.sv reads (its par_name table) are the ones written here
    src = open(os.path.join(ROOT, "model", "stage_model.sv")).read()
    names = set(re.findall(r'\d+:\s*par_name\s*=\s*"(\w+)"', src))
    assert names == set(logic.PARAM_NAMES)
    for name, params, seed in logic.CASES:
        path = logic.write_params(str(tmp_path / (name + ".params")), params)
        rows = [l.split() for l in open(path) if not l.startswith("#")]
        assert [r[0] for r in rows] == logic.PARAM_NAMES
        assert {r[0]: float(r[1]) for r in rows} == pytest.approx(params)


def test_write_params_refuses_missing_and_unknown(tmp_path):
    p = dict(logic.CASES[0][1])
    del p["vref"]
    with pytest.raises(logic.BenchError):
        logic.write_params(str(tmp_path / "m.params"), p)
    p = dict(logic.CASES[0][1], vrefp=0.8)
    with pytest.raises(logic.BenchError):
        logic.write_params(str(tmp_path / "u.params"), p)


def test_cases_have_a_gain_error_the_bench_can_see():
    # before calibration the reset weight 256 must miss by well over an LSB at D = +1
    for name, p, seed in logic.CASES:
        w_true = 512 * p["vref"] * p["cs_cf"] / (1 + 1 / p["a_beta"])
        assert abs(w_true - 256) > 1.0, name
    signs = {(p["thr_p"] > 0.125, p["thr_n"] > -0.125) for _, p, _ in logic.CASES}
    assert len(signs) >= 2                     # threshold offsets of both signs


def test_a_run_that_stops_fails(tmp_path):
    # the model stops at time 0 on a parameter file with a name missing: vvp's exit status
    vvp = logic.compile_top(str(tmp_path), "logic_tb")
    params = dict(logic.CASES[0][1])
    path = tmp_path / "bad.params"
    logic.write_params(str(path), params)
    text = open(path).read().replace("vref 0.5\n", "")
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic._run(["vvp", "-n", vvp, "+params=" + str(path), "+seed=1"], str(tmp_path),
                   str(tmp_path / "bad.log"))


def test_compile_error_and_missing_tool_fail(tmp_path, monkeypatch):
    original = list(logic.SOURCES)
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire x = ; endmodule\n")
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + [str(broken)])
    with pytest.raises(logic.BenchError):
        logic.compile_top(str(tmp_path), "logic_tb")
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES[:-1] + ["rtl/none.sv"])
    with pytest.raises(logic.BenchError):
        logic.compile_top(str(tmp_path), "logic_tb")
    # no Icarus on the path: main exits non-zero
    monkeypatch.setattr(logic, "SOURCES", original)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
