"""Tests of benches/model_fit.py's measurement functions: the inputs' distance to the
thresholds, the code, the model's stimulus and output files, the comparisons (worst picked in
both orders, a differing D fails), the sampler deck's plan and the sine stimulus."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_fit  # noqa: E402
import params     # noqa: E402

BenchError = model_fit.BenchError


def test_fit_inputs_keep_away_from_the_nominal_thresholds():
    assert len(model_fit.FIT_INPUTS) == 16
    model_fit.check_distances(model_fit.FIT_INPUTS, 0.125, -0.125)
    assert all(v in model_fit.FIT_INPUTS for v in model_fit.STEP_INPUTS)


def test_check_distances_uses_found_and_nominal_thresholds():
    model_fit.check_distances([0.15, -0.10], 0.125, -0.125)          # 25 mV: kept
    with pytest.raises(BenchError):
        model_fit.check_distances([0.15], 0.135, -0.125)             # 15 mV from the found one
    with pytest.raises(BenchError):
        model_fit.check_distances([-0.11], 0.125, -0.095)            # 15 mV from the found one
    with pytest.raises(BenchError):
        model_fit.check_distances([0.14], 0.20, -0.125)              # 15 mV from the nominal


def test_code_d():
    assert [model_fit.code_d(1, 0), model_fit.code_d(0, 0), model_fit.code_d(0, 1)] == [1, 0, -1]
    with pytest.raises(BenchError):
        model_fit.code_d(1, 1)


def test_stim_lines():
    text = model_fit.stim_lines([(0.1, 2e7, 0.2, 1, 0, 1)])
    f = text.split()
    assert [float(x) for x in f[:3]] == [0.1, 2e7, 0.2] and f[3:] == ["1", "0", "1"]
    with pytest.raises(BenchError):
        model_fit.stim_lines([(0.1, 0.0, 0.1)])


def out_line(k, held=0.1, d1=0, d0=0, r10=0.2, r20=0.2, rf=0.2):
    return "%d %.9e %d %d %.9e %.9e %.9e" % (k, held, d1, d0, r10, r20, rf)


def test_parse_model_out_known():
    rows = model_fit.parse_model_out("\n".join([out_line(0), out_line(1, d1=1, rf=-0.3)]) + "\n", 2)
    assert rows[1]["d1"] == 1 and rows[1]["rf"] == pytest.approx(-0.3)
    assert rows[0]["held"] == pytest.approx(0.1)


@pytest.mark.parametrize("text,n", [
    (out_line(0), 2),                                   # a period missing
    (out_line(0) + "\n" + out_line(2), 2),              # out of order
    (out_line(0).replace(" 0 0 ", " 0 x "), 1),          # garbled code
    (out_line(0, d1=2), 1),                             # not a bit
    (out_line(0) + " 7", 1),                            # extra field
    (out_line(0).replace("2.000000000e-01", "nan", 1), 1),
])
def test_parse_model_out_garbled(text, n):
    with pytest.raises(BenchError):
        model_fit.parse_model_out(text, n)


def tr(vin, d, vres):
    return {"vin": vin, "d": d, "vres": vres}


def mo(d, rf):
    return {"d1": int(d == 1), "d0": int(d == -1), "rf": rf}


def test_compare_inputs_worst_in_both_orders():
    a = [tr(0.3, 1, 0.1), tr(-0.05, 0, -0.1)]
    b = [mo(1, 0.1002), mo(0, -0.1007)]
    table, err = model_fit.compare_inputs(a, b)
    assert err == pytest.approx(0.7e-3)
    assert [round(r["err"], 7) for r in table] == [0.0002, -0.0007]
    table, err = model_fit.compare_inputs(a[::-1], b[::-1])
    assert err == pytest.approx(0.7e-3)


def test_compare_inputs_refuses_other_d_or_length():
    with pytest.raises(BenchError):
        model_fit.compare_inputs([tr(0.3, 1, 0.1)], [mo(0, 0.1)])
    with pytest.raises(BenchError):
        model_fit.compare_inputs([tr(0.3, 1, 0.1)], [])
    with pytest.raises(BenchError):
        model_fit.compare_inputs([], [])


def test_worst_abs_diff():
    assert model_fit.worst_abs_diff([0.1, 0.2], [0.1003, 0.1998]) == pytest.approx(3e-4)
    assert model_fit.worst_abs_diff([0.1998, 0.1003], [0.2, 0.1]) == pytest.approx(3e-4)
    with pytest.raises(BenchError):
        model_fit.worst_abs_diff([0.1], [0.1, 0.2])
    with pytest.raises(BenchError):
        model_fit.worst_abs_diff([], [])


def test_sampler_plan_reads_the_deck():
    with open(os.path.join(ROOT, "benches", "sampler.sp")) as f:
        cycles, samples, amp, phase = model_fit.sampler_plan(f.read())
    assert (cycles, samples) == (7, 16)
    assert amp == pytest.approx(0.445)          # twice the 0.2225 V a side
    assert phase == pytest.approx(30.0)
    with pytest.raises(BenchError):
        model_fit.sampler_plan(".param fin=8.75e6 ain=0.2225 phin=30\n")


def test_sine_stimulus_values_and_slope():
    rows = model_fit.sine_stimulus(7, 16, 0.445, 30.0, 17)
    assert len(rows) == 17
    w = 2 * math.pi * 7 / (16 * 50e-9)
    te = 22.5e-9
    assert rows[0][0] == pytest.approx(0.445 * math.sin(w * te + math.pi / 6))
    assert rows[0][1] == pytest.approx(0.445 * w * math.cos(w * te + math.pi / 6))
    assert rows[0][2] == pytest.approx(0.445 * math.sin(w * 23e-9 + math.pi / 6))
    # the slope is the derivative: a finite difference agrees (a sign slip would not)
    k = 5
    t = k * 50e-9 + te
    fd = (0.445 * math.sin(w * (t + 1e-12) + math.pi / 6) - 0.445 * math.sin(w * (t - 1e-12) + math.pi / 6)) / 2e-12
    assert rows[k][1] == pytest.approx(fd, rel=1e-6)
    assert rows[k][3:] == (0, 0, 0)


def test_noiseless_zeroes_only_the_noise():
    p = {n: 1.0 for n in params.NAMES}
    q = model_fit.noiseless(p)
    assert q["sig_samp"] == 0.0 and q["sig_hold"] == 0.0
    assert all(q[n] == 1.0 for n in params.NAMES if not n.startswith("sig_"))
    assert p["sig_samp"] == 1.0


def test_with_residue_adds_one_save_and_one_wrdata():
    with open(os.path.join(ROOT, "benches", "sampler.sp")) as f:
        text = model_fit.with_residue(f.read())
    lines = text.splitlines()
    i_save = lines.index("save " + " ".join(model_fit.RES_SAVE))
    i_tran = next(i for i, ln in enumerate(lines) if ln.startswith("tran "))
    i_wr = lines.index("wrdata sampler_res.txt " + " ".join(model_fit.RES_SAVE))
    i_endc = lines.index(".endc")
    assert i_save < i_tran < i_wr < i_endc
    with pytest.raises(BenchError):
        model_fit.with_residue("* no control block\n.end\n")
    with pytest.raises(BenchError):
        model_fit.with_residue(".control\ntran 1n 10n\ntran 1n 20n\n.endc\n")


def residue_record(values, codes, vdd=1.2):
    """A record of the residue and code, each period's value from 25 ns to its end."""
    import numpy as np
    t = np.arange(0.0, len(values) * 50e-9, 0.1e-9)
    vres = np.zeros_like(t)
    d1 = np.zeros_like(t)
    d0 = np.zeros_like(t)
    for k, (v, d) in enumerate(zip(values, codes)):
        m = (t >= k * 50e-9 + 25e-9) & (t < (k + 1) * 50e-9)
        vres[m] = v
        d1[m] = vdd * (d == 1)
        d0[m] = vdd * (d == -1)
    return {"time": t, "v(voutp)": 0.55 + vres / 2, "v(voutn)": 0.55 - vres / 2,
            "v(d1)": d1, "v(d0)": d0}


def test_sampler_residues_reads_each_period_after_the_warmup():
    rec = residue_record([0.0, 0.2, -0.3, 0.1], [0, 1, -1, 0])
    rows = model_fit.sampler_residues(rec, 1, 3, 1.2)
    assert [r["k"] for r in rows] == [1, 2, 3]
    assert [round(r["vres"], 9) for r in rows] == [0.2, -0.3, 0.1]
    assert [r["d"] for r in rows] == [1, -1, 0]
    with pytest.raises(Exception):
        model_fit.sampler_residues(rec, 1, 4, 1.2)      # a period beyond the record


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for script in (os.path.join(ROOT, "benches", "model_fit.py"), os.path.join(ROOT, "model", "params.py")):
        r = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True,
                           text=True, timeout=60)
        assert r.returncode != 0
        assert "environment lacks" in r.stderr


def test_held_from_residue_inverts_the_equation():
    import numpy as np
    p = {"a_beta": 2000.0, "cs_cf": 1.01, "vos": 1e-3, "vref": 0.49}
    h = np.array([-0.4, 0.05, 0.35])
    d = np.array([-1, 0, 1])
    vres = ((1 + 1.01) * h - 1.01 * d * 0.49) / (1 + 1 / 2000.0) + 1e-3
    assert model_fit.held_from_residue(vres, d, p) == pytest.approx(h, abs=1e-12)
    # D with the wrong sign gives other samples
    assert model_fit.held_from_residue(vres, -d, p)[0] != pytest.approx(h[0], abs=1e-3)


def test_sine_gain_delay_known_answer():
    import numpy as np
    w = 2 * math.pi * 7 / (16 * 50e-9)
    t = np.arange(1, 17) * 50e-9 + 22.5e-9
    x = 0.99 * 0.445 * np.sin(w * (t - 0.4e-9) + math.pi / 6) + 1e-3
    g, dl = model_fit.sine_gain_delay(t, x, 7, 16, 0.445, 30.0)
    assert g == pytest.approx(0.99, rel=1e-9)
    assert dl == pytest.approx(0.4e-9, abs=1e-15)
    # early instead of late: the sign of the delay follows
    x = 0.445 * np.sin(w * (t + 0.4e-9) + math.pi / 6)
    assert model_fit.sine_gain_delay(t, x, 7, 16, 0.445, 30.0)[1] == pytest.approx(-0.4e-9, abs=1e-15)
