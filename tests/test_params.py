"""Tests of model/params.py's pure parts: input waveforms, the static fit and its gain split, the
sampling instant, the settling model and its fit, the noise figures, the parameter file and the
decks' includes, on synthetic data of known answer."""
import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402

T = params.T


def full_params(**kw):
    p = {n: 0.0 for n in params.NAMES}
    p.update(vref=0.5, cs_cf=1.0, a_beta=5000.0, thr_p=0.125, thr_n=-0.125, vcm=0.55,
             slew=1e9, tau=1e-9, k_d=0.05, tau_d=5e-9, sig_samp=1e-4, sig_hold=2e-4)
    for v in params.LEVELS:
        p[params.level_name(v)] = 25e-12
    p.update(kw)
    return p


# --- input waveforms --------------------------------------------------------------------------

def test_input_pwl_held_and_ramp():
    pts = params.input_pwl([0.0, -0.5, 0.2, ("ramp", 1)])
    t = np.array([x for x, _ in pts])
    v = np.array([y for _, y in pts])
    assert np.all(np.diff(t) >= 0)
    # -0.5 V from 1 ns before period 1 (after the edge) to 1 ns before period 2
    assert np.interp(T + 10e-9, t, v) == pytest.approx(-0.5)
    assert np.interp(2 * T + 22.5e-9, t, v) == pytest.approx(0.2)
    # the ramp holds -0.1 V from the start of its period and crosses 0 V at p1e fall, rising
    assert np.interp(3 * T + 5e-9, t, v) == pytest.approx(-params.RAMP_SPAN)
    assert np.interp(3 * T + params.P1E_FALL, t, v) == pytest.approx(0.0, abs=1e-12)
    slope = (np.interp(3 * T + 23e-9, t, v) - np.interp(3 * T + 22e-9, t, v)) / 1e-9
    assert slope == pytest.approx(params.RAMP_SLOPE, rel=1e-9)


def test_input_pwl_ramp_down_and_bad_items():
    pts = params.input_pwl([("ramp", 1), ("ramp", -1)])
    t = np.array([x for x, _ in pts])
    v = np.array([y for _, y in pts])
    slope = (np.interp(T + 23e-9, t, v) - np.interp(T + 22e-9, t, v)) / 1e-9
    assert slope == pytest.approx(-params.RAMP_SLOPE, rel=1e-9)
    with pytest.raises(params.ParamsError):
        params.input_pwl([0.0, 0.6])
    with pytest.raises(params.ParamsError):
        params.input_pwl([("ramp", 2)])
    with pytest.raises(params.ParamsError):
        params.input_pwl([("step", 1)])


def test_pwl_source_sides():
    lines = params.pwl_source("inp", "vinp", [(0.0, 0.0), (1e-9, 0.4)], +1)
    assert lines[0].startswith("Vinp vinp_s 0 PWL(") and "1n 0.750000" in lines[0]
    assert lines[1] == "Rinp vinp_s vinp 50"
    lines = params.pwl_source("inn", "vinn", [(0.0, 0.0), (1e-9, 0.4)], -1)
    assert "1n 0.350000" in lines[0]


# --- static fit and gain split ----------------------------------------------------------------

def synthetic_static(G, S, vos, vin=(-0.5, -0.4, -0.22, -0.08, 0.05, 0.2, 0.38, 0.5)):
    d = [params.expected_d(v) for v in vin]
    return list(vin), d, [G * v - S * x + vos for v, x in zip(vin, d)]


def test_fit_static_known_answer():
    vin, d, vres = synthetic_static(1.9993, 0.49912, 0.7e-3)
    f = params.fit_static(vin, d, vres)
    assert f["G"] == pytest.approx(1.9993, abs=1e-9)
    assert f["S"] == pytest.approx(0.49912, abs=1e-9)
    assert f["vos"] == pytest.approx(0.7e-3, abs=1e-9)
    assert f["rms"] < 1e-9


def test_fit_static_catches_factor_and_sign():
    vin, d, vres = synthetic_static(2.0, 0.5, 0.0)
    # D with the wrong sign: S comes out negative, not a stage's residue
    with pytest.raises(params.ParamsError):
        params.fit_static(vin, [-x for x in d], vres)
    # a residue twice too large (factor 2): G = 4
    with pytest.raises(params.ParamsError):
        params.fit_static(vin, d, [2 * x for x in vres])


def test_fit_static_needs_points_in_every_segment():
    vin, d, vres = synthetic_static(2.0, 0.5, 0.0, vin=(0.2, 0.3, 0.4, 0.05, 0.0))
    with pytest.raises(params.ParamsError):
        params.fit_static(vin, d, vres)
    with pytest.raises(params.ParamsError):
        params.fit_static([0.3, -0.3, 0.0], [1, -1, 0], [0.1, -0.1, 0.0])


def model_gs(r, a_beta, vref):
    k = 1 + 1 / a_beta
    return (1 + r) / k, r * vref / k


def test_split_gain_known_answer():
    G, S = model_gs(1.0012, 5600.0, 0.4996)
    r, ab, vref, note = params.split_gain(G, S, 0.4996)
    assert r == pytest.approx(1.0012, rel=1e-9)
    assert ab == pytest.approx(5600.0, rel=1e-6)
    assert vref == 0.4996 and note == ""


def test_split_gain_unresolved_keeps_g_and_s():
    # a reference read 0.3 mV high makes k - 1 negative: A beta is capped, vref moved
    G, S = model_gs(1.0, 5600.0, 0.4997)
    r, ab, vref, note = params.split_gain(G, S, 0.5000)
    assert ab == params.A_BETA_MAX and note
    g2, s2 = model_gs(r, ab, vref)
    assert g2 == pytest.approx(G, rel=1e-12) and s2 == pytest.approx(S, rel=1e-12)
    # resolved but within three standard errors of zero: capped as well
    G, S = model_gs(1.0, 5600.0, 0.5)
    r, ab, vref, note = params.split_gain(G, S, 0.5, sG=1e-4, sS=1e-4)
    assert ab == params.A_BETA_MAX
    g2, s2 = model_gs(r, ab, vref)
    assert g2 == pytest.approx(G, rel=1e-12) and s2 == pytest.approx(S, rel=1e-12)


def test_split_gain_rejects_nonsense():
    with pytest.raises(params.ParamsError):
        params.split_gain(2.0, 1.2, 0.5)      # G vref < S
    with pytest.raises(params.ParamsError):
        params.split_gain(-2.0, 0.5, 0.5)


# --- sampling instant -------------------------------------------------------------------------

def test_t_samp_from_ramps_known_answer_and_order():
    s, tau, t_s, off = 1e7, 26e-12, -0.35e-9, 0.2e-3
    up = s * (t_s - tau) + off
    down = -s * (t_s - tau) + off
    assert params.t_samp_from_ramps(up, down, s, tau) == pytest.approx(t_s, abs=1e-15)
    # the two ramps swapped give another instant (a swapped edge is caught)
    assert params.t_samp_from_ramps(down, up, s, tau) == pytest.approx(-t_s + 2 * tau, abs=1e-15)
    with pytest.raises(params.ParamsError):
        params.t_samp_from_ramps(up, down, -s, tau)


def test_tau_at_interpolates_and_holds_flat():
    tab = {params.level_name(v): 10e-12 * (1 + i) for i, v in enumerate(params.LEVELS)}
    assert params.tau_at(tab, 0.55) == pytest.approx(40e-12)
    assert params.tau_at(tab, 0.575) == pytest.approx(45e-12)
    assert params.tau_at(tab, 0.1) == pytest.approx(10e-12)
    assert params.tau_at(tab, 1.0) == pytest.approx(70e-12)


# --- settling model and its fit ---------------------------------------------------------------

def test_settle_wave_segments():
    slew, tau, k_d, tau_d = 0.2e9, 1e-9, 0.1, 5e-9
    e_lin = slew / ((1 - k_d) / tau + k_d / tau_d)        # 0.2 / 0.92 = 0.217 V
    t_sl = (0.5 - e_lin) / slew                            # 1.41 ns
    assert t_sl > 1e-9
    assert params.settle_wave(0.0, 0.5, slew, tau, k_d, tau_d) == pytest.approx(0.0)
    # in the slew segment the residue rises at exactly `slew`
    assert params.settle_wave(0.5 * t_sl, 0.5, slew, tau, k_d, tau_d) == pytest.approx(0.5 * t_sl * slew)
    # continuous at the hand-over, and the linear part is the two exponentials
    assert params.settle_wave(t_sl, 0.5, slew, tau, k_d, tau_d) == pytest.approx(0.5 - e_lin, abs=1e-12)
    t = t_sl + 3e-9
    want = 0.5 - e_lin * ((1 - k_d) * math.exp(-3) + k_d * math.exp(-0.6))
    assert params.settle_wave(t, 0.5, slew, tau, k_d, tau_d) == pytest.approx(want, abs=1e-12)
    # a negative step mirrors it
    assert params.settle_wave(t, -0.5, slew, tau, k_d, tau_d) == pytest.approx(-want, abs=1e-12)
    # a step smaller than e_lin has no slew segment
    small = params.settle_wave(2e-9, 0.1, 1e9, 1e-9, 0.0, 5e-9)
    assert small == pytest.approx(0.1 * (1 - math.exp(-2)), abs=1e-12)


def step_records(slew, tau, k_d, tau_d, finals=(0.5, -0.5)):
    """Residue steps of the model itself; the fit takes the value at 22.8 ns as final, so a
    known answer needs a tail settled to well under the fit's 0.2 mV weighting floor."""
    t = np.arange(0.0, 23.01e-9, 0.02e-9)
    return [(t, params.settle_wave(t, v, slew, tau, k_d, tau_d)) for v in finals]


def test_fit_dynamics_recovers_known_parameters():
    # slew-limited for 0.5 V - 0.35 V, then linear
    truth = dict(slew=0.3e9, tau=1.1e-9, k_d=0.04, tau_d=2.5e-9)
    f = params.fit_dynamics(step_records(**truth))
    assert f["slew"] == pytest.approx(truth["slew"], rel=0.03)
    assert f["tau"] == pytest.approx(truth["tau"], rel=0.03)
    assert f["k_d"] == pytest.approx(truth["k_d"], rel=0.2)
    assert f["tau_d"] == pytest.approx(truth["tau_d"], rel=0.1)
    assert f["e10"] < 5e-6 and f["e20"] < 5e-6


def test_fit_dynamics_tells_tau_apart():
    # twice the time constant must come out twice (a factor of 2 is caught)
    a = params.fit_dynamics(step_records(0.3e9, 0.7e-9, 0.01, 3e-9))
    b = params.fit_dynamics(step_records(0.3e9, 1.4e-9, 0.01, 3e-9))
    assert b["tau"] / a["tau"] == pytest.approx(2.0, rel=0.05)


def test_fit_dynamics_rejects_short_or_small_records():
    t, v = step_records(1e9, 1e-9, 0.02, 5e-9)[0]
    with pytest.raises(params.ParamsError):
        params.fit_dynamics([(t[:500], v[:500])])
    with pytest.raises(params.ParamsError):
        params.fit_dynamics([(t, 0.1 * v)])


def test_levenberg_marquardt_finds_a_known_minimum():
    # an exponential's amplitude and rate from its samples
    t = np.linspace(0, 5, 50)
    y = 2.0 * np.exp(-0.7 * t)
    x, c = params.levenberg_marquardt(lambda x: x[0] * np.exp(-x[1] * t) - y, [1.0, 0.2])
    assert x[0] == pytest.approx(2.0, rel=1e-6) and x[1] == pytest.approx(0.7, rel=1e-6)
    assert c < 1e-12


# --- noise and the parameter file -------------------------------------------------------------

def test_noise_figures_known_answer():
    out = "x\nnoise_c_sf_pf = 1.003\nnoise_sampled_uv = 106.2\nnoise_hold_uv = 191.0\n"
    f = params.noise_figures(out)
    assert f["sig_samp"] == pytest.approx(106.2e-6)
    assert f["sig_hold"] == pytest.approx(382.0e-6)      # twice the input-referred hold noise
    assert f["c_sf"] == pytest.approx(1.003e-12)


def test_noise_figures_missing_or_garbled():
    with pytest.raises(params.comp.BenchError):
        params.noise_figures("noise_sampled_uv = 106.2\n")
    with pytest.raises(params.comp.BenchError):
        params.noise_figures("noise_c_sf_pf = 1\nnoise_sampled_uv = 106.2\nnoise_hold_uv = nan(\n")
    with pytest.raises(params.comp.BenchError):      # Cs + Cf missing
        params.noise_figures("noise_sampled_uv = 106.2\nnoise_hold_uv = 191\n")
    with pytest.raises(params.ParamsError):
        params.noise_figures("noise_c_sf_pf = 1\nnoise_sampled_uv = -5\nnoise_hold_uv = 191\n")
    with pytest.raises(params.ParamsError):          # a capacitance in F printed as pF
        params.noise_figures("noise_c_sf_pf = 1e-12\nnoise_sampled_uv = 106\nnoise_hold_uv = 191\n")


HEADER = ("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n")


def test_header_at_replaces_the_one_temp_line():
    for temp, line in ((-20.0, ".temp -20"), (85.0, ".temp 85")):
        out = params.header_at(HEADER, temp)
        assert out.splitlines() == HEADER.replace(".temp 27", line).splitlines()
    # a comment that names a temperature and a .temp with an = are read as they are
    out = params.header_at("* run at tt, 1.2 V, 27 C\n.TEMP=27\n", -20.0)
    assert out == "* run at tt, 1.2 V, 27 C\n.temp -20\n"


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),                          # no .temp line
    HEADER + ".temp 85\n",                                     # two of them
    HEADER.replace(".temp 27", "*.temp 27"),                   # only a comment
    HEADER + ".options temp=85\n",                             # a second way to set it
])
def test_header_at_needs_exactly_one_temp(text):
    with pytest.raises(params.ParamsError):
        params.header_at(text, -20.0)


def test_end_names():
    assert params.end_name(-20.0) == "noise_m20"
    assert params.end_name(85.0) == "noise_85"
    assert params.NOISE_ENDS == (-20.0, 85.0)


def figs(samp_uv, hold_in_uv, csf_pf=1.0):
    return {"sig_samp": samp_uv * 1e-6, "sig_hold": 2.0 * hold_in_uv * 1e-6, "c_sf": csf_pf * 1e-12}


def test_noise_total_as_the_deck_defines_noise_uv():
    # noise_uv = sqrt(sampled^2 + hold^2), hold input-referred: half of sig_hold, not sig_hold
    assert params.noise_total(figs(106.2, 191.0)) == pytest.approx(math.hypot(106.2, 191.0) * 1e-6)
    assert params.noise_total(figs(30.0, 40.0)) == pytest.approx(50e-6, rel=1e-12)


def test_noisier_takes_the_larger_total_with_its_own_parts():
    # the cold end's hold part is the larger, the hot end's sampled part: neither part alone picks
    cold, hot = (-20.0, figs(90.0, 170.0, 0.998)), (85.0, figs(120.0, 150.0, 1.003))
    assert params.noise_total(cold[1]) > params.noise_total(hot[1])     # 192.35 against 192.09 uV
    for ends in ([cold, hot], [hot, cold]):
        n = params.noisier(ends)
        assert n["temp"] == -20.0
        assert {k: n[k] for k in ("sig_samp", "sig_hold", "c_sf")} == cold[1]
        assert n["sig_samp"] == pytest.approx(90e-6) and n["sig_hold"] == pytest.approx(340e-6)
        assert n["ends"] == ends
    hot = (85.0, figs(120.0, 160.0, 1.003))                               # 200 uV: hot the noisier
    for ends in ([cold, hot], [hot, cold]):
        n = params.noisier(ends)
        assert n["temp"] == 85.0 and {k: n[k] for k in ("sig_samp", "sig_hold", "c_sf")} == hot[1]


def test_noisier_equal_totals_keep_the_first_and_none_fails():
    a, b = (-20.0, figs(30.0, 40.0)), (85.0, figs(40.0, 30.0))
    assert params.noisier([a, b])["temp"] == -20.0
    assert params.noisier([b, a])["temp"] == 85.0
    with pytest.raises(params.ParamsError):
        params.noisier([])


def test_noise_notes_name_both_ends_and_the_one_taken():
    n = params.noisier([(-20.0, figs(90.0, 170.0)), (85.0, figs(120.0, 160.0))])
    notes = params.noise_notes(n)
    assert len(notes) == 3
    assert "-20 C" in notes[0] and "hold 170.00 uV" in notes[0] and "total 192.35 uV" in notes[0]
    assert "+85 C" in notes[1] and "sampled 120.00 uV" in notes[1] and "total 200.00 uV" in notes[1]
    assert "takes the +85 C end" in notes[2]


def _fake_noise_runs(monkeypatch, figures):
    """run_noise with ngspice replaced: each run prints the figures of the temperature that its
    deck's header sets; returns the list of (folder, deck) the fake saw."""
    calls = []

    def fake_run(folder, text):
        calls.append((folder, text))
        header = re.search(r'^\.include "(\S+header\.spice)"', text, re.M).group(1)
        temp = float(re.search(r"^\.temp (\S+)$", open(header).read(), re.M).group(1))
        samp, hold = figures[temp]
        return "noise_c_sf_pf = 1.0\nnoise_sampled_uv = %g\nnoise_hold_uv = %g\n" % (samp, hold)

    monkeypatch.setattr(params.comp, "run_ngspice", fake_run)
    return calls


def test_run_noise_runs_both_ends_on_header_copies(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    e = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
         "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_TEMP": "27"}
    calls = _fake_noise_runs(monkeypatch, {-20.0: (100.0, 180.0), 85.0: (110.0, 170.0)})
    n = params.run_noise(e)
    folders = [os.path.relpath(c[0], str(tmp_path)) for c in calls]
    assert folders == [os.path.join("params", "noise_m20"), os.path.join("params", "noise_85")]
    for c, line in zip(calls, (".temp -20", ".temp 85")):
        copy = os.path.join(c[0], "header.spice")
        assert '.include "%s"' % copy in c[1] and '.include "%s"' % header not in c[1]
        assert open(copy).read().splitlines() == HEADER.replace(".temp 27", line).splitlines()
    assert header.read_text() == HEADER                     # the corner's own header untouched
    assert n["temp"] == -20.0 and n["sig_samp"] == pytest.approx(100e-6)
    assert n["sig_hold"] == pytest.approx(360e-6)
    calls = _fake_noise_runs(monkeypatch, {-20.0: (100.0, 160.0), 85.0: (110.0, 170.0)})
    assert params.run_noise(e)["temp"] == 85.0


def test_run_noise_refuses_a_header_without_one_temp(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 27\n", ""))
    e = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "/h/c"}
    calls = _fake_noise_runs(monkeypatch, {})
    with pytest.raises(params.ParamsError):
        params.run_noise(e)
    assert calls == []


def test_tau_table_is_ron_times_cs():
    # Cs + Cf = 1 pF: tau = R_on x 0.5 pF; half the capacitors, half the tau (not a factor 2 off)
    ron = {"tau_sw_0p30": 60.0, "tau_sw_0p80": 100.0}
    t = params.tau_table(ron, 1e-12)
    assert t["tau_sw_0p30"] == pytest.approx(30e-12) and t["tau_sw_0p80"] == pytest.approx(50e-12)
    t = params.tau_table(ron, 0.5e-12)
    assert t["tau_sw_0p80"] == pytest.approx(25e-12)
    with pytest.raises(params.ParamsError):
        params.tau_table(ron, 0.0)


def test_write_read_round_trip(tmp_path):
    p = full_params(vos=-1.234e-4, t_samp=-3.2e-10)
    path = tmp_path / "p.txt"
    params.write(str(path), p, header=["test"])
    back = params.read(str(path))
    for n in params.NAMES:
        assert back[n] == pytest.approx(p[n], rel=1e-8, abs=1e-30)
    text = path.read_text()
    assert text.startswith("# test\n") and "tau_sw_0p55" in text


def test_write_refuses_missing_or_nan(tmp_path):
    p = full_params()
    del p["tau_d"]
    with pytest.raises(params.ParamsError):
        params.write(str(tmp_path / "p.txt"), p)
    with pytest.raises(params.ParamsError):
        params.write(str(tmp_path / "p.txt"), full_params(tau=float("nan")))


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("cs_cf ", "cs_cx "),            # unknown name
    lambda s: s.replace("vos ", "# vos "),              # missing name
    lambda s: s + "vos 0.1\n",                          # given twice
    lambda s: s.replace("slew ", "slew 1e9 extra ", 1),  # not one value
])
def test_read_garbled(tmp_path, edit):
    path = tmp_path / "p.txt"
    params.write(str(path), full_params())
    path.write_text(edit(path.read_text()))
    with pytest.raises(params.ParamsError):
        params.read(str(path))
    with pytest.raises(params.ParamsError):
        params.read(str(tmp_path / "none.txt"))


# --- stage records ----------------------------------------------------------------------------

def synthetic_stage_record(seq, G=2.0, S=0.5, vdd=1.2, code=None):
    """A wrdata-like dict: the planned input, the residue and code of each period."""
    pts = params.input_pwl(seq)
    t = np.arange(0.0, len(seq) * T, 0.1e-9)
    vin = np.interp(t, [x for x, _ in pts], [y for _, y in pts])
    vres = np.zeros_like(t)
    d1 = np.zeros_like(t)
    d0 = np.zeros_like(t)
    for k, item in enumerate(seq):
        m = (t >= k * T + 23.5e-9) & (t < (k + 1) * T)
        v = 0.0 if isinstance(item, tuple) else item
        d = params.expected_d(v) if code is None else code
        vres[m] = G * v - S * d
        d1[m] = vdd * (d == 1 or code == 2)
        d0[m] = vdd * (d == -1 or code == 2)
    return {"time": t, "v(vinp_s)": 0.55 + vin / 2, "v(vinn_s)": 0.55 - vin / 2,
            "v(voutp)": 0.55 + vres / 2, "v(voutn)": 0.55 - vres / 2, "v(d1)": d1, "v(d0)": d0,
            "v(vrefp)": np.full_like(t, 0.7998), "v(vrefn)": np.full_like(t, 0.3001),
            "v(vdd)": np.full_like(t, vdd)}


def test_stage_periods_reads_each_period():
    seq = [0.0, -0.5, 0.3, 0.05]
    rows = params.stage_periods(synthetic_stage_record(seq), seq)
    assert [r["d"] for r in rows] == [0, -1, 1, 0]
    assert [round(r["vres"], 9) for r in rows] == [0.0, -0.5, 0.1, 0.1]
    assert rows[2]["vin"] == pytest.approx(0.3)
    assert rows[0]["vref"] == pytest.approx(0.4997)


def test_stage_periods_refuses_other_plan_or_illegal_code():
    seq = [0.0, -0.5, 0.3, 0.05]
    sig = synthetic_stage_record(seq)
    with pytest.raises(params.ParamsError):
        params.stage_periods(sig, [0.0, -0.5, 0.31, 0.05])
    with pytest.raises(params.ParamsError):
        params.stage_periods(synthetic_stage_record(seq, code=2), seq)
    short = {k: v[: len(v) // 2] for k, v in sig.items()}
    with pytest.raises(params.ParamsError):
        params.stage_periods(short, seq)


def test_step_record_from_p2_rise():
    seq = [0.0, 0.3]
    sig = synthetic_stage_record(seq)
    t, v = params.step_record(sig, 1)
    assert t[0] == pytest.approx(0.0) and t[-1] == pytest.approx(23e-9)
    assert v[-1] == pytest.approx(0.1)


# --- decks ------------------------------------------------------------------------------------

def test_stage_copy_leaves_out_the_netlists_cells(tmp_path):
    path = params.stage_copy(str(tmp_path))
    text = open(path).read()
    incs = [ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".include")]
    assert not any(os.path.basename(i) in ("ota.spice", "bias.spice", "comp.spice") for i in incs)
    assert any(i.endswith("/circuits/mdac.spice") for i in incs)
    for i in incs:
        if not i.startswith("$"):
            assert os.path.isabs(i) and os.path.isfile(i)
    assert ".subckt stage " in text


def test_bench_deck_replaces_the_includes(tmp_path):
    e = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
    text = params.bench_deck(e, str(tmp_path), "noise")
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    assert "../circuits/stage.spice" not in text
    assert os.path.join(ROOT, "benches", "stage_tb.inc") in text
    with pytest.raises(FileNotFoundError):
        params.bench_deck(e, str(tmp_path), "no_such_bench")


def test_build_without_the_environment_fails(monkeypatch):
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    with pytest.raises(params.comp.BenchError):
        params.build({"PATH": "/usr/bin"}, "/tmp/nowhere")


def _fake_stage_runs(monkeypatch, tmp_path, first_log):
    """run_stage with ngspice replaced: the first run fails with first_log in its run.log, a
    second one (if any) succeeds; returns the list of (folder, deck) the fake saw."""
    calls = []

    def fake_run(folder, text):
        calls.append((folder, text))
        with open(os.path.join(folder, "run.log"), "w") as f:
            f.write(first_log if len(calls) == 1 else "ok")
        if len(calls) == 1:
            raise params.comp.BenchError("ngspice exited with 1 in %s" % folder)
        return "ok"

    monkeypatch.setattr(params.comp, "run_ngspice", fake_run)
    monkeypatch.setattr(params, "stage_deck", lambda e, folder, seq, title, tstep="0.2n": tstep)
    monkeypatch.setattr(params, "analyse_stage", lambda sig: "analysed")
    monkeypatch.setattr(params.wave, "read", lambda path: path)
    return calls


def test_run_stage_retries_a_timestep_failure_once_with_a_finer_step(monkeypatch, tmp_path):
    calls = _fake_stage_runs(monkeypatch, tmp_path,
                             'doAnalyses: TRAN:  Timestep too small; time = 4.3e-10')
    assert params.run_stage({"SIGNOFF_DIR": str(tmp_path)}) == "analysed"
    assert [c[1] for c in calls] == ["0.2n", "0.05n"]
    assert calls[1][0] != calls[0][0]            # a folder of its own


def test_run_stage_other_failures_stand(monkeypatch, tmp_path):
    calls = _fake_stage_runs(monkeypatch, tmp_path, "Error: no such subcircuit")
    with pytest.raises(params.comp.BenchError):
        params.run_stage({"SIGNOFF_DIR": str(tmp_path)})
    assert len(calls) == 1


def test_simulate_runs_the_blocks_one_at_a_time(monkeypatch):
    running, order = [], []

    def block(name, result):
        def run(e):
            assert not running, "%s started while %s ran" % (name, running)
            running.append(name)
            order.append(name)
            running.remove(name)
            return result
        return run

    for name in ("ron", "comp", "stage", "noise"):
        monkeypatch.setattr(params, "run_" + name, block(name, name + " result"))
    res = params.simulate({"SIGNOFF_DIR": "/nowhere"})
    assert order == ["ron", "comp", "stage", "noise"]
    assert res == {n: n + " result" for n in order}


def test_check_codes_against_the_found_thresholds():
    rows = [{"k": k, "vin": v, "d": d} for k, (v, d) in
            enumerate([(-0.40, -1), (-0.22, 0), (0.05, 0), (0.20, 0), (0.38, 1)])]
    params.check_codes(rows, 0.3125, -0.3125)          # a sub-ADC whose thresholds moved out
    with pytest.raises(params.ParamsError):
        params.check_codes(rows, 0.125, -0.125)        # -0.22 and 0.20 then decide -1 and +1
    swapped = [dict(r, d=-r["d"]) for r in rows]       # a code of the wrong sign
    with pytest.raises(params.ParamsError):
        params.check_codes(swapped, 0.3125, -0.3125)
    near = rows + [{"k": 9, "vin": 0.3100, "d": 1}]    # within 5 mV of a threshold: not checked
    params.check_codes(near, 0.3125, -0.3125)
    with pytest.raises(params.ParamsError):            # no D = -1 at all
        params.check_codes([r for r in rows if r["d"] != -1], 0.3125, -0.3125)
