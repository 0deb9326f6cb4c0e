"""Tests of the comp bench's measurement code (benches/comp.py): known answers, both
orders where a worst is picked, and missing or garbled inputs, which must fail."""
import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("comp_bench", os.path.join(ROOT, "benches", "comp.py"))
comp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(comp)

P_RANGE = (comp.THR_NOM - comp.SPAN, comp.THR_NOM + comp.SPAN)
N_RANGE = (-comp.THR_NOM - comp.SPAN, -comp.THR_NOM + comp.SPAN)


# --- bisection --------------------------------------------------------------------------

@pytest.mark.parametrize("true_thr, rng", [(0.1312, P_RANGE), (0.0617, P_RANGE),
                                           (-0.1187, N_RANGE), (-0.2093, N_RANGE)])
def test_search_finds_known_threshold(true_thr, rng):
    found = comp.search(lambda x: x > true_thr, rng[0], rng[1], comp.RES)
    assert abs(found - true_thr) <= comp.RES / 2


def test_search_pair_runs_both_in_lockstep():
    calls = []

    def decide2(xa, xb):
        calls.append((xa, xb))
        return xa > 0.1311, xb > -0.1406

    ta, tb = comp.search_pair(decide2, P_RANGE, N_RANGE, comp.RES)
    assert abs(ta - 0.1311) <= comp.RES / 2
    assert abs(tb + 0.1406) <= comp.RES / 2
    # two end checks, ten halvings of 500 mV down to 0.49 mV and two checks 1 mV either
    # side: one run each for both searches
    assert len(calls) == 14


def test_search_wrong_sign_raises():
    # a decider that is true below its threshold (a swapped comparator) must not pass
    with pytest.raises(comp.BenchError):
        comp.search(lambda x: x < 0.125, P_RANGE[0], P_RANGE[1], comp.RES)


def test_search_not_monotone_raises():
    with pytest.raises(comp.BenchError):
        comp.search(lambda x: 0.10 < x < 0.20, P_RANGE[0], P_RANGE[1], comp.RES)
    with pytest.raises(comp.BenchError):
        comp.search(lambda x: x < -0.1 or x > 0.2, P_RANGE[0], P_RANGE[1], comp.RES)


def test_search_hole_near_threshold_raises():
    # monotone at both ends, but a 0.8 mV band above 100.5 mV decides the other way
    def holed(x):
        return (x > 0.100) != (0.1005 < x < 0.1013)
    with pytest.raises(comp.BenchError):
        comp.search(holed, P_RANGE[0], P_RANGE[1], comp.RES)


def test_search_garbled_decision_raises():
    with pytest.raises(comp.BenchError):
        comp.search(lambda x: None, P_RANGE[0], P_RANGE[1], comp.RES)


def test_threshold_errors_signs():
    assert comp.threshold_errors_mv(0.130, -0.120) == pytest.approx((5.0, 5.0))
    assert comp.threshold_errors_mv(0.120, -0.130) == pytest.approx((-5.0, -5.0))


# --- ngspice output ---------------------------------------------------------------------

GOOD_LOG = """Circuit: * comp bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
fpa                 =  6.124375e-01
fpb                 =  4.875625e-01
da                  =  1.200000e+00
db                  =  -3.12e-05
Note: Simulation executed from .control section
"""


def test_parse_measures_known():
    m = comp.parse_measures(GOOD_LOG, ["fpa", "da", "db"])
    assert m == {"fpa": 0.6124375, "da": 1.2, "db": -3.12e-05}


def test_parse_measures_missing_or_garbled_raises():
    with pytest.raises(comp.BenchError):
        comp.parse_measures(GOOD_LOG, ["dc"])
    with pytest.raises(comp.BenchError):
        comp.parse_measures(GOOD_LOG.replace("1.200000e+00", "nan"), ["da"])
    with pytest.raises(comp.BenchError):
        comp.parse_measures(GOOD_LOG + "da = 1.1\n", ["da"])


def test_check_log():
    comp.check_log(GOOD_LOG)
    # a singular matrix that gmin stepping resolves is a warning, not a failure
    comp.check_log(GOOD_LOG + "Warning: singular matrix:  check node xsb.l6\n"
                   "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    comp.check_log(GOOD_LOG + "Warning: Dynamic gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
    for bad in ("Error: no such vector as v(x)", "doAnalyses: TRAN:  Timestep too small",
                "Warning: source stepping failed", "Error: Transient op failed, cause unrecorded",
                "Error on line 12 or its substitute:", "ERROR: fatal error in ngspice"):
        with pytest.raises(comp.BenchError):
            comp.check_log(GOOD_LOG + bad + "\n")


def test_logic_level():
    assert comp.logic_level(1.19, 1.2) is True
    assert comp.logic_level(0.01, 1.2) is False
    assert comp.logic_level(0.55, 1.2) is False
    with pytest.raises(comp.BenchError):
        comp.logic_level(5.0, 1.2)


def test_read_table():
    text = "\n".join("%g %g %g %g" % (i * 1e-9, 0.1 * i, i * 1e-9, -0.1 * i) for i in range(20))
    t, a, b = comp.read_table(text, 2)
    assert t[3] == pytest.approx(3e-9) and a[3] == pytest.approx(0.3) and b[3] == pytest.approx(-0.3)
    with pytest.raises(comp.BenchError):
        comp.read_table(text + "\n1 2 3\n", 2)
    with pytest.raises(comp.BenchError):
        comp.read_table("0 1 0 2\n", 2)
    with pytest.raises(comp.BenchError):
        comp.read_table(text.replace("0.3", "x"), 2)


# --- hold and delay ---------------------------------------------------------------------

VDD = 1.2
DT = 0.05e-9


def _wave(periods, level):
    """Time grid and a waveform from level(t)."""
    n = int(periods * comp.T / DT) + 1
    t = [i * DT for i in range(n)]
    return t, [level(x) for x in t]


def _latched(bit):
    """A latched bit: cleared in p1, takes `bit` 0.5 ns after the strobe, held to next p1."""
    def level(x):
        tp = x % comp.T
        return VDD * bit if comp.P1_FALL + 0.5e-9 <= tp or tp < comp.P1_RISE else 0.0
    return level


def test_hold_ok_steady_code():
    t, d1 = _wave(4, _latched(1))
    _, d0 = _wave(4, _latched(0))
    assert comp.hold_ok(t, d1, d0, VDD, 4)


def test_hold_fails_on_change_in_p2():
    # d1 rises 8 ns into p2 of the third period (a late decision moving D)
    def late(x):
        k, tp = divmod(x, comp.T)
        if k == 2:
            return VDD if tp >= comp.P2_RISE + 8e-9 else 0.0
        return _latched(1)(x)
    t, d1 = _wave(4, late)
    _, d0 = _wave(4, _latched(0))
    assert not comp.hold_ok(t, d1, d0, VDD, 4)


def test_hold_fails_on_code_11():
    t, d1 = _wave(4, _latched(1))
    _, d0 = _wave(4, lambda x: VDD if 30e-9 < x < 30.5e-9 + comp.T else _latched(0)(x))
    assert not comp.hold_ok(t, d1, d0, VDD, 4)
    # both high only before the first clear (power-up state) is not a fault
    _, d0b = _wave(4, lambda x: VDD if x < 0.5e-9 else _latched(0)(x))
    assert comp.hold_ok(t, d1, d0b, VDD, 4)


def test_hold_fails_on_mid_level():
    t, d1 = _wave(4, lambda x: 0.5 * VDD if 60e-9 < x < 90e-9 else _latched(0)(x))
    _, d0 = _wave(4, _latched(0))
    assert not comp.hold_ok(t, d1, d0, VDD, 4)


def _ramp(t0, rising=True):
    def level(x):
        f = min(max((x - t0) / 0.1e-9, 0.0), 1.0)
        return VDD * (f if rising else 1 - f)
    return level


def test_decision_delay_known():
    t, clk = _wave(1, _ramp(23.0e-9))
    _, oa = _wave(1, _ramp(23.5e-9))
    _, ob = _wave(1, lambda x: 0.0)
    d = comp.decision_delay(t, clk, oa, ob, VDD, 20e-9, 48e-9)
    assert d == pytest.approx(0.5e-9, abs=2e-12)
    # the other output deciding first counts the same
    d2 = comp.decision_delay(t, clk, ob, oa, VDD, 20e-9, 48e-9)
    assert d2 == pytest.approx(0.5e-9, abs=2e-12)


def test_decision_delay_ignores_falling_edges():
    t, clk = _wave(1, _ramp(23.0e-9))
    _, fall = _wave(1, lambda x: VDD - _ramp(23.5e-9)(x))
    _, flat = _wave(1, lambda x: 0.0)
    with pytest.raises(comp.BenchError):
        comp.decision_delay(t, clk, fall, flat, VDD, 20e-9, 48e-9)
    # nor does a falling strobe start the clock
    _, oa = _wave(1, _ramp(23.5e-9))
    with pytest.raises(comp.BenchError):
        comp.decision_delay(t, [VDD - v for v in clk], oa, flat, VDD, 20e-9, 48e-9)


def test_worst_both_orders():
    assert comp.worst([0.3e-9, 0.9e-9]) == 0.9e-9
    assert comp.worst([0.9e-9, 0.3e-9]) == 0.9e-9
    with pytest.raises(comp.BenchError):
        comp.worst([])


# --- deck and run -----------------------------------------------------------------------

def _env(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* header\n.param vdd=1.2\n")
    n = tmp_path / "cells.spice"
    n.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(n), "SIGNOFF_DIR": str(tmp_path),
            "vdd": 1.2, "PDK_ROOT": os.environ.get("PDK_ROOT", "")}


def test_deck_input_polarity(tmp_path):
    d = comp.deck(_env(tmp_path), 0.1, -0.2)
    last = lambda name: float(re.search(r"^%s \S+ 0 PWL\(.* (\S+)\)$" % name, d, re.M).group(1))
    # copy A at +100 mV: vinp above vinn; copy B at -200 mV: vinp below vinn
    assert last("Vipa") == pytest.approx(0.60) and last("Vina") == pytest.approx(0.50)
    assert last("Vipb") == pytest.approx(0.45) and last("Vinb") == pytest.approx(0.65)
    assert re.search(r"^Ripa vipa_s vinpa 50$", d, re.M)
    assert '.include "%s"' % (tmp_path / "header.spice") in d


def test_step_commands_inputs_and_read_instant():
    cmds = comp.step_commands(0.1, -0.2)
    alters = {c.split()[1]: [float(x) for x in c.split("[", 2)[2].rstrip(" ]").split()]
              for c in cmds if c.startswith("alter ")}
    # copy A at +100 mV: vinp side up, vinn side down; copy B at -200 mV the other way round
    assert alters["@vipa[pwl]"] == pytest.approx([0, 0.55, 2e-9, 0.55, 2.1e-9, 0.60])
    assert alters["@vina[pwl]"][-1] == pytest.approx(0.50)
    assert alters["@vipb[pwl]"][-1] == pytest.approx(0.45)
    assert alters["@vinb[pwl]"][-1] == pytest.approx(0.65)
    # the same source as a separate run's deck gets
    d = comp.deck(_env_dict(), 0.1, -0.2)
    assert re.search(r"^Vipa vipa_s 0 PWL\(0 0.550000 2n 0.550000 2.1n 0.600000\)$", d, re.M)
    tran = [c for c in cmds if c.startswith("tran ")]
    assert tran == ["tran 50p %.4gn" % (comp.T_READ * 1e9 + 0.05)]
    reads = [c for c in cmds if c.startswith("meas tran d")]
    assert reads == ["meas tran da find v(c1a) at=27.9n", "meas tran db find v(c0b) at=27.9n"]
    # the decision is read after the strobe (p1 fall) and before p2 ends
    assert comp.P1_FALL + 2e-9 < comp.T_READ < comp.P2_FALL


def _env_dict():
    return {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice",
            "SIGNOFF_DIR": "/nowhere", "vdd": 1.2, "PDK_ROOT": "/pdk"}


RC_DECK = """* rc step
V1 a 0 PWL(0 0 1n 0 1.1n 1)
R1 a b 1k
C1 b 0 1p
.control
save v(b)
.endc
.end
"""


def test_session_steps_known_answer(tmp_path):
    # an RC of 1 ns: 1 - exp(-2.9) of the step at 4 ns, then half the step, then the first again
    s = comp.Session(str(tmp_path / "rc"), RC_DECK)
    try:
        got = []
        for amp in (1.0, 0.5, 1.0):
            out = s.step(["alter @v1[pwl] = [ 0 0 1n 0 1.1n %g ]" % amp, "tran 10p 5n",
                          "meas tran vb find v(b) at=4n"])
            got.append(comp.parse_measures(out, ["vb"])["vb"])
    finally:
        s.close()
    assert got[0] == pytest.approx(1 - math.exp(-2.95), rel=0.01)
    assert got[1] == pytest.approx(got[0] / 2, rel=1e-6)
    assert got[2] == got[0]
    assert "vb" in (tmp_path / "rc" / "run.log").read_text()


def test_session_fails_loudly(tmp_path):
    with pytest.raises(comp.BenchError):           # a deck that does not load
        comp.Session(str(tmp_path / "bad"), "* garbled deck\nR1 a\nXq a b nosuchcell\n.end\n")
    s = comp.Session(str(tmp_path / "rc"), RC_DECK)
    try:
        with pytest.raises(comp.BenchError):
            s.step(["tran 10p 5n", "meas tran vb find v(nosuchnode) at=4n"])
        with pytest.raises(comp.BenchError):        # the process gone
            s.step(["quit"])
    finally:
        s.close()


def test_thresholds_refuse_another_mismatch(tmp_path, monkeypatch):
    taps = iter([0.6127, 0.6127, 0.6131])

    class FakeSession:
        def __init__(self, folder, text):
            pass

        def step(self, commands):
            return "fpa = %.4f\nfpb = 0.4871\nda = 1.2\ndb = 0.0\n" % next(taps)

        def close(self):
            pass

    monkeypatch.setattr(comp, "Session", FakeSession)
    with comp.Thresholds(_env_dict()) as th:
        assert th.decide2(0.2, -0.2) == (True, True)
        assert th.decide2(0.2, -0.2) == (True, True)
        with pytest.raises(comp.BenchError):
            th.decide2(0.2, -0.2)


def test_run_ngspice_fails_loudly(tmp_path):
    with pytest.raises(comp.BenchError):
        comp.run_ngspice(str(tmp_path / "bad"), "* garbled deck\nR1 a\nXq a b nosuchcell\n.end\n")


def test_main_without_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "comp.py")],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "thr_p_err_mv" not in p.stdout
