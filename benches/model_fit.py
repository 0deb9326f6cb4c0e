#!/usr/bin/env python3
"""model_fit bench: the real-number model against the transistor stage (design review F5, F6)."""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params   # noqa: E402  (puts benches/ and benches/post/ on the path)
import comp     # noqa: E402
import sampler  # noqa: E402
import wave     # noqa: E402

BenchError = comp.BenchError

# 16 inputs over full scale (V differential), each at least 35 mV from a nominal threshold but
# for +0.15 and -0.10 (25 mV); the first two are the full-scale residue steps (F6)
FIT_INPUTS = [0.50, -0.50, 0.31, -0.27, 0.09, -0.10, 0.15, -0.16,
              0.03, -0.035, 0.44, -0.42, 0.22, -0.215, 0.06, -0.07]
FIT_WARMUP = [0.0, -0.45]
FIT_SEQ = FIT_WARMUP + FIT_INPUTS
MIN_DISTANCE = 0.020        # an input this close to a threshold is not used (F5)
STEP_INPUTS = (0.50, -0.50)
T_P2R10, T_P2R20 = params.P2_RISE + 10e-9, params.P2_RISE + 20e-9
MODEL_TSTEP_PS = 100        # fit_tb's residue step


# --- inputs and thresholds (pure) -------------------------------------------------------------

def check_distances(inputs, thr_p, thr_n, nominal=0.125, least=MIN_DISTANCE):
    """Raise unless every input lies at least `least` from both nominal thresholds and both
    found ones."""
    for v in inputs:
        for thr in (thr_p, thr_n, nominal, -nominal):
            if abs(v - thr) < least:
                raise BenchError("input %.4f V lies %.1f mV from a threshold at %.4f V (F5 wants "
                                 "%.0f mV)" % (v, 1e3 * abs(v - thr), thr, 1e3 * least))


def code_d(d1, d0):
    """D from the code bits: 10 +1, 00 0, 01 -1; 11 is illegal."""
    if d1 and d0:
        raise BenchError("illegal code 11")
    return int(d1) - int(d0)


# --- the model in Icarus ----------------------------------------------------------------------

def stim_lines(rows):
    """fit_tb stimulus: rows of (vin_p1e, slope_p1e, vin_p1, cal_en, cal_d1, cal_d0)."""
    out = []
    for r in rows:
        if len(r) != 6:
            raise BenchError("a stimulus row needs six values: %r" % (r,))
        out.append("%.12e %.12e %.12e %d %d %d" % (r[0], r[1], r[2], r[3], r[4], r[5]))
    return "\n".join(out) + "\n"


def parse_model_out(text, n):
    """fit_tb's output: n lines of k held d1 d0 r10 r20 rf; a list of dicts."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        f = line.split()
        if len(f) != 7:
            raise BenchError("model output line is not seven fields: %r" % line)
        try:
            k, d1, d0 = int(f[0]), int(f[2]), int(f[3])
            held, r10, r20, rf = (float(f[i]) for i in (1, 4, 5, 6))
        except ValueError:
            raise BenchError("model output line is not numeric: %r" % line) from None
        if k != len(rows) or d1 not in (0, 1) or d0 not in (0, 1):
            raise BenchError("model output line out of order or with a bad code: %r" % line)
        if not all(math.isfinite(x) for x in (held, r10, r20, rf)):
            raise BenchError("model output is not finite: %r" % line)
        rows.append({"k": k, "held": held, "d1": d1, "d0": d0, "r10": r10, "r20": r20, "rf": rf})
    if len(rows) != n:
        raise BenchError("model gave %d periods, %d planned" % (len(rows), n))
    return rows


def run_model(folder, params_path, rows, seed=1, timeout=600):
    """Compile and run model/fit_tb.sv with the model on the stimulus rows in folder; the
    output rows. Raises on a failed compile or run (a $fatal in the model included)."""
    os.makedirs(folder, exist_ok=True)
    stim = os.path.join(folder, "stim.txt")
    out = os.path.join(folder, "model_out.txt")
    with open(stim, "w") as f:
        f.write(stim_lines(rows))
    if os.path.exists(out):
        os.remove(out)
    vvp = os.path.join(folder, "fit_tb.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "fit_tb.sv"),
                        os.path.join(ROOT, "model", "stage_model.sv")],
                       capture_output=True, text=True, timeout=timeout)
    if c.returncode != 0:
        raise BenchError("iverilog failed: %s" % (c.stdout + c.stderr).strip())
    r = subprocess.run(["vvp", "-n", vvp, "+params=%s" % params_path, "+seed=%d" % seed,
                        "+stim=%s" % stim, "+out=%s" % out],
                       capture_output=True, text=True, cwd=folder, timeout=timeout)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "vvp.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or "FATAL" in log or "fit_tb: %d periods" % len(rows) not in log:
        raise BenchError("the model's run failed: %s" % log.strip()[-800:])
    with open(out) as f:
        return parse_model_out(f.read(), len(rows))


def noiseless(p):
    """The parameters with the noise set to 0 (the transistor transients are noiseless)."""
    q = dict(p)
    q["sig_samp"] = 0.0
    q["sig_hold"] = 0.0
    return q


# --- comparisons (pure) -----------------------------------------------------------------------

def compare_inputs(tr_rows, model_rows):
    """Per input: transistor and model D and residue; the worst |difference| (V). Raises when
    a D differs (F5: the inputs are chosen so that both must agree)."""
    if len(tr_rows) != len(model_rows):
        raise BenchError("%d transistor and %d model periods" % (len(tr_rows), len(model_rows)))
    table = []
    for t, m in zip(tr_rows, model_rows):
        dm = code_d(m["d1"], m["d0"])
        if dm != t["d"]:
            raise BenchError("input %.4f V: D = %+d on transistors, %+d in the model"
                             % (t["vin"], t["d"], dm))
        table.append({"vin": t["vin"], "d_tr": t["d"], "d_model": dm, "vres_tr": t["vres"],
                      "vres_model": m["rf"], "err": m["rf"] - t["vres"]})
    if not table:
        raise BenchError("no inputs to compare")
    return table, max(abs(r["err"]) for r in table)


def worst_abs_diff(a, b):
    """max |a - b| over two equal-length sequences."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise BenchError("cannot compare %s values with %s" % (a.shape, b.shape))
    return float(np.max(np.abs(a - b)))


# --- the sampler deck -------------------------------------------------------------------------

def sampler_plan(text):
    """(cycles, samples, amplitude V peak differential, phase deg) from benches/sampler.sp."""
    m = re.search(r"^\.param\s+fin=\{(\d+)/\((\d+)\*tper\)\}\s+ain=(\S+)\s+phin=(\S+)\s*$", text, re.M)
    if not m:
        raise BenchError("benches/sampler.sp: no '.param fin={C/(N*tper)} ain=A phin=P' line")
    return int(m.group(1)), int(m.group(2)), 2.0 * float(m.group(3)), float(m.group(4))


def sine_stimulus(cycles, samples, amp, phase_deg, periods):
    """fit_tb rows for the sampler deck's sine vin(t) = amp sin(2 pi f t + phase), f =
    cycles/(samples T): the value and slope at p1e fall, the value at p1 fall; no force."""
    w = 2 * math.pi * cycles / (samples * params.T)
    ph = math.radians(phase_deg)
    rows = []
    for k in range(periods):
        te = k * params.T + params.P1E_FALL
        t1 = k * params.T + 23.0e-9
        rows.append((amp * math.sin(w * te + ph), amp * w * math.cos(w * te + ph),
                     amp * math.sin(w * t1 + ph), 0, 0, 0))
    return rows


def held_from_residue(vres, d, p):
    """The sample a residue carries, by the model's equation with the parameters p:
    vres = ((1 + r) h - r D vref)/k + vos, so h = ((vres - vos) k + r D vref)/(1 + r)."""
    k = 1.0 + 1.0 / p["a_beta"]
    r = p["cs_cf"]
    return ((np.asarray(vres, dtype=float) - p["vos"]) * k + r * np.asarray(d, dtype=float) * p["vref"]) / (1.0 + r)


def sine_gain_delay(times, x, cycles, samples, amp, phase_deg):
    """Amplitude ratio and delay (s) of samples x of a sine at the known frequency against
    amp sin(w t + phase): a three-parameter fit (benches/post/sampler.py's sine_fit)."""
    freq = cycles / (samples * params.T)
    ph, _, _ = sampler.sine_fit(np.asarray(times, dtype=float), np.asarray(x, dtype=float), freq)
    # amp sin(w t + phi) = Re{amp e^{j(phi - pi/2)} e^{jwt}}
    ref = amp * complex(math.cos(math.radians(phase_deg) - math.pi / 2),
                        math.sin(math.radians(phase_deg) - math.pi / 2))
    ratio = ph / ref
    return abs(ratio), -math.atan2(ratio.imag, ratio.real) / (2 * math.pi * freq)


def run_transistor_inputs(e):
    folder = os.path.join(e["SIGNOFF_DIR"], "fit16")
    comp.run_ngspice(folder, params.stage_deck(e, folder, FIT_SEQ, "model_fit: the stage at 16 inputs"))
    sig = wave.read(os.path.join(folder, "stage.txt"))
    wave.need(sig, "time", *params.STAGE_SAVE)
    rows = params.stage_periods(sig, FIT_SEQ)[len(FIT_WARMUP):]
    for r in rows:
        k = r["k"]
        v = wave.at(sig["time"], sig["v(voutp)"], k * params.T + T_P2R10) - \
            wave.at(sig["time"], sig["v(voutn)"], k * params.T + T_P2R10)
        r["r10"] = v
        r["r20"] = wave.at(sig["time"], sig["v(voutp)"], k * params.T + T_P2R20) - \
            wave.at(sig["time"], sig["v(voutn)"], k * params.T + T_P2R20)
    return rows


RES_SAVE = ["v(voutp)", "v(voutn)", "v(d1)", "v(d0)", "v(vrefp)", "v(vrefn)"]


def with_residue(text, out="sampler_res.txt"):
    """The sampler deck with the residue, code and reference pins saved too: one more save
    before its transient and one more wrdata after it."""
    lines = text.splitlines()
    tran = [i for i, ln in enumerate(lines) if re.match(r"^\s*tran\s", ln)]
    endc = [i for i, ln in enumerate(lines) if re.match(r"^\s*\.endc\b", ln)]
    if len(tran) != 1 or len(endc) != 1 or endc[0] < tran[0]:
        raise BenchError("the sampler deck has not one transient in one .control block")
    names = " ".join(RES_SAVE)
    lines.insert(endc[0], "wrdata %s %s" % (out, names))
    lines.insert(tran[0], "save %s" % names)
    return "\n".join(lines) + "\n"


def sampler_residues(res, warmup, samples, vdd):
    """Per period after the warm-up: residue and D at T_RES (as params.stage_periods)."""
    t = res["time"]
    rows = []
    for k in range(warmup, warmup + samples):
        t1 = k * params.T + params.T_RES
        vres = wave.at(t, res["v(voutp)"], t1) - wave.at(t, res["v(voutn)"], t1)
        d1, d0 = wave.at(t, res["v(d1)"], t1), wave.at(t, res["v(d0)"], t1)
        rows.append({"k": k, "vres": vres, "d": code_d(d1 > vdd / 2, d0 > vdd / 2)})
    return rows


def run_sampler_deck(e):
    folder = os.path.join(e["SIGNOFF_DIR"], "sampler")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "sampler.sp")) as f:
        cycles, samples, amp, phase = sampler_plan(f.read())
    comp.run_ngspice(folder, with_residue(params.bench_deck(e, folder, "sampler")))
    sig = wave.read(os.path.join(folder, "sampler_sig.txt"))
    wave.need(sig, *sampler.SIG_COLUMNS)
    res = wave.read(os.path.join(folder, "sampler_res.txt"))
    wave.need(res, "time", *RES_SAVE)
    vdd = float(np.median(sig["v(vdd)"]))
    warmup = 1
    times = sampler.sampling_instants(sig["time"], sig["v(xstage.p1ed)"], vdd, warmup, samples)
    held, ideal = sampler.held_values(sig, times)
    fig = sampler.analyse(times, held, ideal, cycles, samples)
    rows = sampler_residues(res, warmup, samples, vdd)
    for r, h in zip(rows, held):
        r["vin"] = h
    return {"cycles": cycles, "samples": samples, "amp": amp, "phase": phase, "warmup": warmup,
            "times": times, "held": held, "ideal": ideal, "sinad_db": fig["sinad_db"],
            "rows": rows}


# --- the bench --------------------------------------------------------------------------------

def main():
    t_start = time.time()
    e = comp.env()
    d = e["SIGNOFF_DIR"]
    print("model_fit: corner %s, vdd %s V, %s C, seed %s"
          % (e["SIGNOFF_CORNER"], e["SIGNOFF_VDD"], e["SIGNOFF_TEMP"], e["SIGNOFF_SEED"]))
    # one ngspice run at a time: params' block simulations, the 16 inputs, the sampler deck
    p = params.build(e, log=print)
    tr_rows = run_transistor_inputs(e)
    samp = run_sampler_deck(e)
    p_path = os.path.join(d, "params.txt")
    params.write(p_path, p, header=["stage model parameters, corner %s, seed %s (model/params.py)"
                                    % (e["SIGNOFF_CORNER"], e["SIGNOFF_SEED"] or "none")])
    print(params.report(p))

    # the model at the 16 inputs, noise off
    check_distances([r["vin"] for r in tr_rows], p["thr_p"], p["thr_n"])
    q_path = os.path.join(d, "params_noiseless.txt")
    params.write(q_path, noiseless(p), header=["params.txt with sig_samp = sig_hold = 0"])
    m_rows = run_model(os.path.join(d, "model16"), q_path,
                       [(r["vin"], 0.0, r["vin"], 0, 0, 0) for r in tr_rows])
    table, err = compare_inputs(tr_rows, m_rows)
    print("model_fit: input_mV  D_tr D_model  vres_tr_mV  vres_model_mV  diff_mV")
    for r in table:
        print("model_fit: %8.2f  %+d   %+d     %9.3f   %9.3f   %7.3f"
              % (1e3 * r["vin"], r["d_tr"], r["d_model"], 1e3 * r["vres_tr"],
                 1e3 * r["vres_model"], 1e3 * r["err"]))
    steps = [i for i, r in enumerate(tr_rows) if round(r["vin"], 4) in STEP_INPUTS]
    if len(steps) != len(STEP_INPUTS):
        raise BenchError("the full-scale inputs are not among the 16")
    e10 = worst_abs_diff([m_rows[i]["r10"] for i in steps], [tr_rows[i]["r10"] for i in steps])
    e20 = worst_abs_diff([m_rows[i]["r20"] for i in steps], [tr_rows[i]["r20"] for i in steps])
    for i in steps:
        print("model_fit: full-scale step at %+.2f V: p2 + 10 ns transistor %.3f mV, model %.3f mV; "
              "p2 + 20 ns transistor %.3f mV, model %.3f mV"
              % (tr_rows[i]["vin"], 1e3 * tr_rows[i]["r10"], 1e3 * m_rows[i]["r10"],
                 1e3 * tr_rows[i]["r20"], 1e3 * m_rows[i]["r20"]))

    # the sampler: the model's held values of the same sine
    n = samp["warmup"] + samp["samples"]
    s_rows = run_model(os.path.join(d, "model_sampler"), q_path,
                       sine_stimulus(samp["cycles"], samp["samples"], samp["amp"], samp["phase"], n))
    held_m = np.array([r["held"] for r in s_rows[samp["warmup"]:]])
    t_m = np.array([k * params.T + params.P1E_FALL for k in range(samp["warmup"], n)])
    w = 2 * math.pi * samp["cycles"] / (samp["samples"] * params.T)
    ideal_m = samp["amp"] * np.sin(w * t_m + math.radians(samp["phase"]))
    fig_m = sampler.analyse(t_m, held_m, ideal_m, samp["cycles"], samp["samples"])
    s_err = worst_abs_diff(held_m, samp["held"])
    s_table, s_res_err = compare_inputs(samp["rows"], s_rows[samp["warmup"]:])
    print("model_fit: sample  held_tr_mV  held_model_mV  diff_uV   D  vres_tr_mV  vres_model_mV  diff_uV")
    for k, (a, b, r) in enumerate(zip(samp["held"], held_m, s_table)):
        print("model_fit: %6d  %10.4f  %10.4f  %8.2f  %+d  %10.4f  %10.4f  %8.2f"
              % (k, 1e3 * a, 1e3 * b, 1e6 * (b - a), r["d_tr"], 1e3 * r["vres_tr"],
                 1e3 * r["vres_model"], 1e6 * r["err"]))

    t_k = np.array([k * params.T + params.P1E_FALL for k in range(samp["warmup"], n)])
    for who, tab_v in (("transistors", "vres_tr"), ("model", "vres_model")):
        h = held_from_residue([r[tab_v] for r in s_table], [r["d_tr"] for r in s_table], p)
        g, dl = sine_gain_delay(t_k, h, samp["cycles"], samp["samples"], samp["amp"], samp["phase"])
        print("model_fit: the sine's samples as the residue carries them, %s: amplitude %.6f of "
              "the source's, delayed %.1f ps (the source's value that long before p1e fall)"
              % (who, g, 1e12 * dl))

    print("model_err_mv = %.4f" % (1e3 * err))                 # residue at p2 fall, 16 inputs (F5)
    print("model_step_err_10ns_mv = %.4f" % (1e3 * e10))       # full-scale steps (F6)
    print("model_step_err_20ns_mv = %.4f" % (1e3 * e20))
    print("sampler_model_err_mv = %.4f" % (1e3 * s_err))       # the sine's 16 held samples
    print("sampler_model_res_err_mv = %.4f" % (1e3 * s_res_err))   # and their residues
    print("sampler_tr_sinad_db = %.2f" % samp["sinad_db"])
    print("sampler_model_sinad_db = %.2f" % fig_m["sinad_db"])
    print("model_fit: %.0f s of wall time" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, params.ParamsError, wave.WaveError, OSError, ValueError,
            subprocess.TimeoutExpired) as err:
        print("model_fit failed: %s" % err, file=sys.stderr)
        sys.exit(1)
