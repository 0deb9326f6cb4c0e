"""Tests of benches/post/sampler.py (the sampler bench) on records with known answers."""

import contextlib
import importlib.util
import io
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import clock, rename_column

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "sampler.py")
SPEC = importlib.util.spec_from_file_location("sampler_post", SCRIPT)
sampler = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sampler)

T = 50e-9
VDD = 1.2
CYCLES, SAMPLES, WARMUP = 7, 16, 1
ARGS = [str(CYCLES), str(SAMPLES), str(WARMUP)]
AMP = 0.445                    # V peak differential
FREQ = CYCLES / (SAMPLES * T)
PHASE = 0.52                   # rad, at t = 0
T_FALL = 22.5e-9 + 0.05e-9     # p1ed falls through VDD/2 here in each period (conftest clock)
LEVELS = (30, 55, 80)          # R_on probes, input in hundredths of a volt


def source(t):
    return AMP * np.sin(2 * math.pi * FREQ * t + PHASE)


def write(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([cols[n] for n in names]), fmt="%.12e")


def make_record(folder, held=None, delay=0.0, periods=WARMUP + SAMPLES, ron=None,
                p1ed_start=1.0e-9):
    """Write sampler_sig.txt and sampler_ron.txt.

    held(t) is the differential voltage across the capacitors while the input switches are on
    (default: the source delayed by `delay`). Cs's and Cf's bottom plates differ by a 5 mV sine
    of their own that only their mean cancels, the summing nodes carry a common 20 mV wobble,
    and outside 2-23 ns of each period (p1 less its first nanosecond, when the switches turn on)
    the bottom plates sit at reference levels, so a read at a wrong edge shows."""
    t = np.arange(0, periods * T + 1e-13, 0.05e-9)
    hv = held(t) if held is not None else source(t - delay)
    split = 0.005 * np.sin(2 * math.pi * 3.1e6 * t)
    p1 = (np.mod(t, T) > 2e-9) & (np.mod(t, T) < 23e-9)
    bp = np.where(p1, 0.55 + hv / 2, 0.80)
    bn = np.where(p1, 0.55 - hv / 2, 0.30)
    wobble = 0.35 + 0.02 * np.sin(2 * math.pi * 17e6 * t)
    write(os.path.join(folder, "sampler_sig.txt"), {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(vinp_s)": 0.55 + source(t) / 2,
        "v(vinn_s)": 0.55 - source(t) / 2,
        "v(xstage.p1ed)": clock(t, p1ed_start, 21.5e-9),
        "v(xstage.sp)": wobble,
        "v(xstage.sn)": wobble,
        "v(xstage.xmdac.bsp)": bp + split,
        "v(xstage.xmdac.bfp)": bp - split,
        "v(xstage.xmdac.bsn)": bn - split,
        "v(xstage.xmdac.bfn)": bn + split,
    })
    # R_on probes: the known resistance only in their one p1 pulse (2-23 ns), off elsewhere
    ron = ron or {lev: 50.0 + lev for lev in LEVELS}
    tr = np.arange(0, periods * T + 1e-13, 0.5e-9)
    pulse = (tr >= 2e-9) & (tr < 23e-9)
    cols = {"time": tr}
    for lev in LEVELS:
        vin = lev / 100
        drop = 0.1 * ron[lev] / (1e3 + ron[lev]) if ron[lev] is not None else 0.1
        cols[f"v(tin{lev:03d})"] = np.full_like(tr, vin)
        cols[f"v(tout{lev:03d})"] = np.where(pulse, vin - drop, vin - 0.1)
    write(os.path.join(folder, "sampler_ron.txt"), cols)


def figures(folder):
    """The printed figures as {name: value}."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert sampler.main(ARGS, str(folder)) == 0
    figs = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figs[name] = float(value)
    return figs


def test_harmonic_bins():
    # 7 cycles in 16: harmonics 2..5 fold to bins 2, 5, 4, 3; 15 in 32: to 2, 13, 4, 11
    assert [sampler.harmonic_bin(h, 7, 16) for h in (2, 3, 4, 5)] == [2, 5, 4, 3]
    assert [sampler.harmonic_bin(h, 15, 32) for h in (2, 3, 4, 5)] == [2, 13, 4, 11]


def test_pure_sine_reads_very_high(tmp_path):
    make_record(tmp_path)
    f = figures(tmp_path)
    assert f["sampler_sinad_db"] > 120
    assert f["sampler_gain"] == pytest.approx(1.0, abs=1e-6)
    assert f["sampler_delay_ps"] == pytest.approx(0.0, abs=0.1)
    assert f["sampler_amp_v"] == pytest.approx(AMP, rel=1e-6)


def test_third_harmonic_one_percent_reads_40_db(tmp_path):
    def held(t):
        th = 2 * math.pi * FREQ * t + PHASE
        return AMP * (np.sin(th) + 0.01 * np.sin(3 * th + 0.7))
    make_record(tmp_path, held=held)
    f = figures(tmp_path)
    assert f["sampler_sinad_db"] == pytest.approx(40.0, abs=0.1)
    assert f["sampler_hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert f["sampler_hd2_dbc"] < -120 and f["sampler_hd5_dbc"] < -120


def test_second_harmonic_and_offset(tmp_path):
    # 0.1 % second harmonic and a 3 mV offset: the offset is fitted away, HD2 reads -60 dBc
    def held(t):
        th = 2 * math.pi * FREQ * t + PHASE
        return AMP * (np.sin(th) + 0.001 * np.cos(2 * th)) + 0.003
    make_record(tmp_path, held=held)
    f = figures(tmp_path)
    assert f["sampler_hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert f["sampler_sinad_db"] == pytest.approx(60.0, abs=0.1)


def test_delay_reads_as_a_lag(tmp_path):
    # held values 80 ps late read +80 ps and cost nothing in SINAD
    make_record(tmp_path, delay=80e-12)
    f = figures(tmp_path)
    assert f["sampler_delay_ps"] == pytest.approx(80.0, abs=1.0)
    assert f["sampler_sinad_db"] > 100


@pytest.mark.parametrize("scale", [-1.0, 2.0, 0.5])
def test_wrong_sign_or_scale_fails(tmp_path, scale):
    make_record(tmp_path, held=lambda t: scale * source(t))
    with pytest.raises(sampler.SamplerError):
        sampler.main(ARGS, str(tmp_path))


def test_sampling_edge_in_p2_fails(tmp_path):
    # p1e falling at 30 ns of each period, in p2: the bottom plates hold references there
    make_record(tmp_path, p1ed_start=8.5e-9)
    with pytest.raises(sampler.SamplerError):
        sampler.main(ARGS, str(tmp_path))


def test_short_record_fails(tmp_path):
    make_record(tmp_path, periods=WARMUP + SAMPLES - 1)
    with pytest.raises(sampler.SamplerError):
        sampler.main(ARGS, str(tmp_path))


def test_not_coherent_fails(tmp_path):
    make_record(tmp_path)
    with pytest.raises(sampler.SamplerError):
        sampler.main(["8", "16", "1"], str(tmp_path))


@pytest.mark.parametrize("ron", [{30: 60.0, 55: 85.0, 80: 110.0}, {30: 110.0, 55: 85.0, 80: 60.0}])
def test_ron_and_tau_by_level(tmp_path, ron):
    make_record(tmp_path, ron=ron)
    f = figures(tmp_path)
    for lev, r in ron.items():
        name = f"0p{lev:02d}"
        assert f[f"r_on_ohm_{name}"] == pytest.approx(r, abs=0.01)
        assert f[f"tau_ps_{name}"] == pytest.approx(r * 0.8, abs=0.01)   # ps: ohm x 0.8 pF


def test_switch_off_fails(tmp_path):
    make_record(tmp_path, ron={30: 60.0, 55: None, 80: 110.0})
    with pytest.raises(sampler.SamplerError):
        sampler.main(ARGS, str(tmp_path))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT] + ARGS, env=env, capture_output=True,
                          text=True, cwd=str(folder))


def test_script_prints_figures(tmp_path):
    make_record(tmp_path)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "sampler_sinad_db = " in r.stdout and "tau_ps_0p55 = " in r.stdout


@pytest.mark.parametrize("name", ["sampler_sig.txt", "sampler_ron.txt"])
def test_missing_file_exits_nonzero(tmp_path, name):
    make_record(tmp_path)
    os.remove(tmp_path / name)
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "error" in r.stderr


@pytest.mark.parametrize("name", ["sampler_sig.txt", "sampler_ron.txt"])
def test_garbled_file_exits_nonzero(tmp_path, name):
    make_record(tmp_path)
    with open(tmp_path / name) as f:
        lines = f.readlines()
    lines[40] = "2.0e-9 0.55 garbage\n"
    with open(tmp_path / name, "w") as f:
        f.writelines(lines)
    r = run_script(tmp_path)
    assert r.returncode != 0


def test_missing_column_exits_nonzero(tmp_path):
    make_record(tmp_path)
    rename_column(tmp_path / "sampler_sig.txt", "v(xstage.xmdac.bfn)", "v(xstage.xmdac.bfx)")
    r = run_script(tmp_path)
    assert r.returncode != 0
