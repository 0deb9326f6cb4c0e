import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_cost  # noqa: E402

B = "/p/build/signoff/stage/spec"


def rec(entries):
    return {"%d:1" % i: e for i, e in enumerate(entries)}


def test_known_runs_sum_their_processes():
    seen = rec([
        [B + "/gain/tt_sample_1", "", 40.0, 100.0, 145.0],
        [B + "/gain/tt_sample_2", "", 50.0, 101.0, 152.0],
        [B + "/pipeline/tt_sample_1", "", 2.0, 200.0, 430.0],
        [B + "/pipeline/tt_sample_1/params/stage", "", 100.0, 205.0, 305.0],
        [B + "/pipeline/tt_sample_1/params/noise", "", 120.0, 306.0, 426.0],
        ["/p", "", 999.0, 0.0, 1000.0],           # make itself: no run
        ["/p/build/signoff/stage/faults/f1/run/spec/gain/tt_sample_1", "", 41.0, 0.0, 44.0],
    ])
    per = run_cost.runs(seen)
    assert per[("stage", "pipeline", "/p/tt_sample_1")] == [222.0, 200.0, 430.0]
    rows = {r[1]: r for r in run_cost.table(per) if r[0] == "stage"}
    assert rows["gain"][2:] == (2, 40.0, 50.0, 45.0, 51.0, 90.0)
    assert rows["pipeline"][2:] == (1, 222.0, 222.0, 230.0, 230.0, 222.0)
    fault = [r for r in run_cost.table(per) if r[0] == "stage fault f1"]
    assert [r[1:3] for r in fault] == [("gain", 1)]


def test_one_folder_in_two_copies_is_two_runs():
    # a command fault's sim runs clean, then patched, each in a copy of its own
    seen = rec([
        ["/tmp/c1/build/signoff/stage.sim.loops/spec/loops/ss_cold", "", 120.0, 0.0, 121.0],
        ["/tmp/c2/build/signoff/stage.sim.loops/spec/loops/ss_cold", "", 130.0, 125.0, 256.0],
    ])
    rows = run_cost.table(run_cost.runs(seen))
    assert rows == [("stage.sim.loops", "loops", 2, 120.0, 130.0, 121.0, 131.0, 250.0)]


@pytest.mark.parametrize("order", [0, 1])
def test_least_and_most_in_either_order(order):
    a = [B + "/loops/tt", "", 30.0, 0.0, 100.0]
    b = [B + "/loops/ss_cold", "", 70.0, 0.0, 20.0]
    seen = rec([a, b] if order == 0 else [b, a])
    (row,) = run_cost.table(run_cost.runs(seen))
    assert row[2:7] == (2, 30.0, 70.0, 20.0, 100.0)


def test_empty_or_garbled_record_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.runs({})
    with pytest.raises(run_cost.CostError):
        run_cost.runs({"1:1": [B + "/gain/tt", 3.0]})
    with pytest.raises(run_cost.CostError):
        run_cost.runs(rec([["/p/other", "", 1.0, 0.0, 1.0]]))


def test_script_table_and_its_failures(tmp_path):
    good = tmp_path / "seen.json"
    good.write_text(json.dumps(rec([[B + "/comp/tt_sample_3", "", 26.0, 0.0, 27.0]])))
    script = os.path.join(ROOT, "tools", "run_cost.py")
    out = subprocess.run([sys.executable, script, "table", str(good), "/p"],
                         capture_output=True, text=True)
    assert out.returncode == 0
    assert "| stage | comp | 1 | 26-26 | 27-27 | 0.4 |" in out.stdout
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    for path in (bad, tmp_path / "missing.json"):
        out = subprocess.run([sys.executable, script, "table", str(path), "/p"],
                             capture_output=True, text=True)
        assert out.returncode == 1 and "ERROR" in out.stderr
