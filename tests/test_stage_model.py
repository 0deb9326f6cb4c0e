"""Tests of model/stage_model.sv in Icarus (through model/fit_tb.sv and benches/model_fit.py's
run_model) on parameter files of known answer: the ideal stage, the residue equation with a
known Cs/Cf and A beta, the decision code and its thresholds, calibration forcing, the settling
waveform against params.settle_wave, the sampler's lag, seeded noise, and garbled files."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_fit  # noqa: E402
import params     # noqa: E402

if shutil.which("iverilog") is None or shutil.which("vvp") is None:
    # a check that cannot run fails: no silent skip
    raise RuntimeError("Icarus Verilog (iverilog, vvp) is not on PATH")


def ideal(**kw):
    """An ideal stage: Cs = Cf, A beta of 1e12, no offset, nominal thresholds, no switch lag,
    fast settling, no noise."""
    p = {n: 0.0 for n in params.NAMES}
    p.update(vref=0.5, cs_cf=1.0, a_beta=1e12, vos=0.0, thr_p=0.125, thr_n=-0.125, vcm=0.55,
             t_samp=0.0, slew=1e12, tau=0.1e-9, k_d=0.0, tau_d=1e-9, sig_samp=0.0, sig_hold=0.0)
    p.update(kw)
    return p


def run(tmp_path, p, rows, seed=1, name="m"):
    path = tmp_path / (name + ".txt")
    params.write(str(path), p)
    return model_fit.run_model(str(tmp_path / name), str(path), rows, seed=seed)


def held_rows(vins, cal=(0, 0, 0)):
    return [(v, 0.0, v, cal[0], cal[1], cal[2]) for v in vins]


def test_ideal_stage_residue_and_codes(tmp_path):
    vins = [-0.5, -0.3, -0.126, -0.124, 0.0, 0.1, 0.124, 0.126, 0.3, 0.5]
    out = run(tmp_path, ideal(), held_rows(vins))
    for v, r in zip(vins, out):
        d = 1 if v > 0.125 else (-1 if v < -0.125 else 0)
        assert (r["d1"], r["d0"]) == {1: (1, 0), 0: (0, 0), -1: (0, 1)}[d]
        assert r["rf"] == pytest.approx(2 * v - d * 0.5, abs=1e-9)
        assert r["held"] == pytest.approx(v, abs=1e-12)


def test_known_cs_cf_a_beta_vos_vref(tmp_path):
    p = ideal(cs_cf=1.01, a_beta=2000.0, vos=1e-3, vref=0.49)
    vins = [-0.4, 0.05, 0.35]
    out = run(tmp_path, p, held_rows(vins))
    for v, r, d in zip(vins, out, (-1, 0, 1)):
        want = (2.01 * v - 1.01 * d * 0.49) / (1 + 1 / 2000.0) + 1e-3
        assert r["rf"] == pytest.approx(want, abs=1e-9)
    # against 2 vin - D vref: 0.2095 V, not 0.21 V (a factor dropped would show)
    assert out[2]["rf"] == pytest.approx(0.2094958, abs=1e-6)


def test_threshold_offsets(tmp_path):
    # thresholds moved unequally: +0.15 and -0.10
    p = ideal(thr_p=0.15, thr_n=-0.10)
    out = run(tmp_path, p, held_rows([0.14, 0.16, -0.09, -0.11]))
    assert [(r["d1"], r["d0"]) for r in out] == [(0, 0), (1, 0), (0, 0), (0, 1)]


def test_decision_on_the_input_at_p1_fall(tmp_path):
    # the sample is taken at p1e fall (0.10 V, D = 0 there) but the comparators see 0.20 V at
    # p1 fall: D = +1 on the held 0.10 V
    out = run(tmp_path, ideal(), [(0.10, 0.0, 0.20, 0, 0, 0), (-0.10, 0.0, -0.20, 0, 0, 0)])
    assert (out[0]["d1"], out[0]["d0"]) == (1, 0)
    assert out[0]["rf"] == pytest.approx(2 * 0.10 - 0.5, abs=1e-9)
    assert (out[1]["d1"], out[1]["d0"]) == (0, 1)
    assert out[1]["rf"] == pytest.approx(-2 * 0.10 + 0.5, abs=1e-9)


def test_calibration_force(tmp_path):
    rows = [(-0.3, 0.0, -0.3, 1, 1, 0),     # forced +1 against the comparators' -1
            (0.3, 0.0, 0.3, 1, 0, 1),       # forced -1 against +1
            (0.3, 0.0, 0.3, 1, 0, 0),       # forced 0
            (0.3, 0.0, 0.3, 0, 0, 1)]       # cal_d without cal_en: the comparators' +1
    out = run(tmp_path, ideal(), rows)
    assert [(r["d1"], r["d0"]) for r in out] == [(1, 0), (0, 1), (0, 0), (1, 0)]
    assert [round(r["rf"], 9) for r in out] == [-1.1, 1.1, 0.6, 0.1]


def test_settling_matches_the_python_model(tmp_path):
    dyn = dict(slew=0.3e9, tau=1.1e-9, k_d=0.05, tau_d=4e-9)
    p = ideal(**dyn)
    out = run(tmp_path, p, held_rows([0.5, -0.5, 0.05]))
    for r, vf in zip(out, (0.5, -0.5, 0.1)):
        for key, t in (("r10", 10e-9), ("r20", 20e-9), ("rf", 23e-9)):
            want = float(params.settle_wave(t, vf, **dyn))
            assert r[key] == pytest.approx(want, abs=1e-7)
    # still 0.27 mV off at 10 ns on the full-scale step: the dynamics are in the residue
    assert abs(out[0]["r10"] - 0.5) > 1e-4


def test_sampler_lag_and_delay(tmp_path):
    # tau_sw 10 ps at 0.30 V rising 10 ps a level to 70 ps at 0.80 V; t_samp 1 ns
    tab = {params.level_name(v): 10e-12 * (1 + i) for i, v in enumerate(params.LEVELS)}
    p = ideal(t_samp=1e-9, **tab)
    slope = 2e7
    out = run(tmp_path, p, [(0.2, slope, 0.2, 0, 0, 0), (0.2, -slope, 0.2, 0, 0, 0)])
    # sides at 0.65 V and 0.45 V: tau 55 ps and 25 ps, mean 40 ps
    tau_mean = 0.5 * (params.tau_at(tab, 0.65) + params.tau_at(tab, 0.45))
    assert tau_mean == pytest.approx(40e-12)
    assert out[0]["held"] == pytest.approx(0.2 + (1e-9 - tau_mean) * slope, abs=1e-9)
    assert out[1]["held"] == pytest.approx(0.2 - (1e-9 - tau_mean) * slope, abs=1e-9)


def test_noise_is_seeded_and_sized(tmp_path):
    p = ideal(sig_samp=1e-3, sig_hold=2e-3)
    rows = held_rows([0.0] * 400)
    a = run(tmp_path, p, rows, seed=7, name="a")
    b = run(tmp_path, p, rows, seed=7, name="b")
    c = run(tmp_path, p, rows, seed=8, name="c")
    held = np.array([r["held"] for r in a])
    res = np.array([r["rf"] for r in a])
    assert [r["rf"] for r in a] == [r["rf"] for r in b]          # one seed, one sequence
    assert [r["rf"] for r in a] != [r["rf"] for r in c]
    assert np.std(held) == pytest.approx(1e-3, rel=0.15)
    assert abs(np.mean(held)) < 0.2e-3
    # residue: 2 x the sampled noise and the hold noise: sqrt(2^2 + 2^2) mV = 2.83 mV
    assert np.std(res) == pytest.approx(math.sqrt(8) * 1e-3, rel=0.15)


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("cs_cf ", "cs_cx "),                 # unknown name
    lambda s: s.replace("tau_d ", "# tau_d "),               # missing name
    lambda s: s + "vos 0.1\n",                               # given twice
    lambda s: s.replace("slew ", "slew fast # ", 1),         # not a number
    lambda s: s.replace("slew ", "slew 1e9 2e9 # ", 1),      # two numbers
    lambda s: s.replace("cs_cf ", "cs_cf -1 # ", 1),         # a value the equation cannot use
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "p.txt"
    params.write(str(path), ideal())
    path.write_text(edit(path.read_text()))
    with pytest.raises(model_fit.BenchError):
        model_fit.run_model(str(tmp_path / "m"), str(path), held_rows([0.1]))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_fit.BenchError):
        model_fit.run_model(str(tmp_path / "m"), str(tmp_path / "none.txt"), held_rows([0.1]))


TIMING_TB = r"""
`timescale 1ps/1ps
module timing_tb;
  logic p1 = 0, p1e = 0, p2 = 0;
  real vin = 0.3, vres;
  logic d1, d0;
  integer fails = 0;
  stage_model dut (.p1(p1), .p1e(p1e), .p2(p2), .vin(vin), .vin_slope(0.0), .cal_en(1'b0),
                   .cal_d1(1'b0), .cal_d0(1'b0), .d1(d1), .d0(d0), .vres(vres));
  task check(input bit ok, input string what);
    if (!ok) begin fails = fails + 1; $display("FAIL %s: d1 %b d0 %b vres %g", what, d1, d0, vres); end
  endtask
  integer k;
  initial begin
    for (k = 0; k < 2; k = k + 1) begin
      #1000  p1 = 1; p1e = 1;                      //  1 ns
      #10000 if (k == 1) check(d1 === 0 && d0 === 0 && vres == 0.0, "p1: code cleared, output reset");
      #11500 p1e = 0;                              // 22.5 ns
      #500   p1 = 0;                               // 23 ns
      #1000  check(d1 === 1 && d0 === 0, "code valid after p1 fall");
      #1000  p2 = 1;                               // 25 ns
      #23000 check(vres > 0.09 && vres < 0.11, "residue at p2 fall");
             p2 = 0;                               // 48 ns
      #1000  check(d1 === 1 && d0 === 0, "code held after p2 fall (49 ns)");
      #1000;                                       // 50 ns
    end
    $display("timing_tb: %0d failures", fails);
    $finish;
  end
endmodule
"""


def test_code_window_and_output_reset(tmp_path):
    import subprocess
    pf = tmp_path / "p.txt"
    params.write(str(pf), ideal())
    (tmp_path / "timing_tb.sv").write_text(TIMING_TB)
    vvp = str(tmp_path / "t.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, str(tmp_path / "timing_tb.sv"),
                    os.path.join(ROOT, "model", "stage_model.sv")], check=True)
    r = subprocess.run(["vvp", "-n", vvp, "+params=%s" % pf], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "timing_tb: 0 failures" in r.stdout, r.stdout
