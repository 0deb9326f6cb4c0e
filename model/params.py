#!/usr/bin/env python3
"""params: the stage model's parameters (model/stage_model.sv) from block simulations at the
corner and seed, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import comp     # noqa: E402  env(), spiceinit(), run_ngspice(), the threshold search
import sampler  # noqa: E402  ron_table(): R_on of the switch probes
import wave     # noqa: E402  wrdata records


class ParamsError(RuntimeError):
    """A simulation failed, or its output is missing, garbled or cannot be fitted."""


# --- the parameter file ----------------------------------------------------------------------

LEVELS = (0.30, 0.40, 0.50, 0.55, 0.60, 0.70, 0.80)     # tau_sw levels, V single-ended


def level_name(v):
    return "tau_sw_%s" % ("%.2f" % v).replace(".", "p")


NAMES = (["vref", "cs_cf", "a_beta", "vos", "thr_p", "thr_n", "vcm"]
         + [level_name(v) for v in LEVELS]
         + ["t_samp", "slew", "tau", "k_d", "tau_d", "sig_samp", "sig_hold"])

ABOUT = {
    "vref": "DAC reference, V differential",
    "cs_cf": "Cs/Cf",
    "a_beta": "static loop gain A beta",
    "vos": "residue offset at the output, V",
    "thr_p": "upper threshold with its offset, V differential",
    "thr_n": "lower threshold with its offset, V differential",
    "vcm": "input common mode, V",
    "t_samp": "sampling instant after the p1e falling edge, s",
    "slew": "residue slew rate, V/s differential",
    "tau": "main settling time constant, s",
    "k_d": "doublet share of the linear settling",
    "tau_d": "doublet time constant, s",
    "sig_samp": "sampled noise, input-referred, V rms differential",
    "sig_hold": "hold-phase noise at the output, V rms differential",
}


def write(path, p, header=()):
    """The model's parameter file: one "name value" line per name, comments after '#'."""
    missing = [n for n in NAMES if n not in p]
    if missing:
        raise ParamsError("parameters missing: %s" % ", ".join(missing))
    lines = ["# %s" % h for h in header]
    for n in NAMES:
        v = float(p[n])
        if not math.isfinite(v):
            raise ParamsError("parameter %s is not finite: %r" % (n, v))
        about = ABOUT.get(n, "input switch's time constant at %s V, s" % n[-4:].replace("p", "."))
        lines.append("%-12s %.9g   # %s" % (n, v, about))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read(path):
    """The parameter file back as a dict (the format that write() makes and the model reads)."""
    if not os.path.isfile(path):
        raise ParamsError("%s: no such file" % path)
    out = {}
    with open(path) as f:
        for k, line in enumerate(f, start=1):
            body = line.split("#", 1)[0].split()
            if not body:
                continue
            if len(body) != 2 or body[0] not in NAMES or body[0] in out:
                raise ParamsError("%s:%d: not a known name and one value: %r" % (path, k, line))
            try:
                out[body[0]] = float(body[1])
            except ValueError:
                raise ParamsError("%s:%d: not a number: %r" % (path, k, line)) from None
    missing = [n for n in NAMES if n not in out]
    if missing:
        raise ParamsError("%s lacks %s" % (path, ", ".join(missing)))
    return out


# --- constants of the bench ------------------------------------------------------------------

T = 50e-9                    # clock period
P1E_FALL = 22.5e-9           # the sample is frozen here (the bench's edge centre)
P2_RISE, P2_FALL = 25.0e-9, 48.0e-9
T_RES = 47.8e-9              # residue and code read just before p2 falls (as benches/post/func.py)
VCM = 0.55                   # input common mode (benches/sources.inc)
VREF_NOMINAL = 0.5
VREF_TOLERANCE = 0.01        # a reference more than 10 mV off is a broken run
A_BETA_MAX = 1e5             # loop gain used when the fit cannot resolve k - 1
RAMP_SLOPE = 1e7             # V/s differential, the t_samp periods (0.2 V in 20 ns)
RAMP_SPAN = 0.1              # the ramp runs from -span to +span (or back), centred on p1e fall

# One entry a period: a held differential input (V), or ("ramp", +1 | -1). Periods 0 and 1
# warm up (the second leaves -0.5 V on the next stage); 2 and 3 are the full-scale steps.
STAGE_SEQ = [0.0, -0.5, 0.5, -0.5, -0.40, -0.22, -0.08, 0.05, 0.20, 0.38, ("ramp", 1), ("ramp", -1)]
STAGE_WARMUP = 2
STAGE_STEPS = (2, 3)         # the full-scale steps the dynamics are fitted to


# --- input waveforms (pure) ------------------------------------------------------------------

def input_pwl(seq, edge=0.1e-9, lead=1e-9):
    """Differential input as PWL points (t, vin): each held input starts `lead` before its
    period (after the previous p2 fall) with an edge of `edge`; a ramp period holds -span*sign
    from then and ramps linearly to +span*sign, crossing 0 at p1e fall."""
    pts = [(0.0, 0.0)]
    cur = 0.0
    for k, item in enumerate(seq):
        t0 = k * T
        if isinstance(item, tuple):
            if item[0] != "ramp" or item[1] not in (1, -1):
                raise ParamsError("unknown sequence item %r" % (item,))
            start = -RAMP_SPAN * item[1]
            half = RAMP_SPAN / RAMP_SLOPE
            if k > 0 and start != cur:
                pts += [(t0 - lead, cur), (t0 - lead + edge, start)]
            pts += [(t0 + P1E_FALL - half, start), (t0 + P1E_FALL + half, -start)]
            cur = -start
        else:
            v = float(item)
            if abs(v) > 0.5 + 1e-12:
                raise ParamsError("input %.3f V is beyond full scale" % v)
            if k > 0 and v != cur:
                pts += [(t0 - lead, cur), (t0 - lead + edge, v)]
            elif k == 0 and v != 0.0:
                pts = [(0.0, v)]
            cur = v
    return pts


def pwl_source(name, node, pts, sign):
    """An ngspice PWL source for one side: VCM + sign vin/2, through 50 ohm to `node`."""
    body = " ".join("%.5gn %.6f" % (t * 1e9, VCM + sign * v / 2) for t, v in pts)
    return ["V%s %s_s 0 PWL(%s)" % (name, node, body), "R%s %s_s %s 50" % (name, node, node)]


# --- decks ------------------------------------------------------------------------------------

_DROP = re.compile(r"^\s*\.include\s+(ota|bias|comp)\.spice\s*$", re.I | re.M)


def stage_copy(folder):
    """circuits/stage.spice without its includes of ota.spice, bias.spice and comp.spice (the
    netlist brings those cells: the extracted ota is the one simulated), its other includes made
    absolute; written into folder, its path returned."""
    src = os.path.join(ROOT, "circuits", "stage.spice")
    with open(src) as f:
        text = f.read()
    dropped = _DROP.findall(text)
    if sorted(x.lower() for x in dropped) != ["bias", "comp", "ota"]:
        raise ParamsError("circuits/stage.spice does not include ota, bias and comp once each")
    text = _DROP.sub("* (cell from the sign-off netlist)", text)

    def absolute(m):
        path = m.group(2)
        if not path.startswith(("/", "$")):
            path = os.path.join(ROOT, "circuits", path)
        return "%s%s" % (m.group(1), path)
    text = re.sub(r"^(\s*\.include\s+)(\S+)", absolute, text, flags=re.I | re.M)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "stage_copy.spice")
    with open(out, "w") as f:
        f.write(text)
    return out


def stage_includes(e, folder):
    """The lines that bring the stage and the common bench into a deck in folder."""
    return ['.include "%s"' % e["SIGNOFF_HEADER"],
            '.include "%s"' % e["SIGNOFF_NETLIST"],
            '.include "%s"' % stage_copy(folder),
            '.include "%s"' % os.path.join(ROOT, "benches", "stage_tb.inc")]


STAGE_SAVE = ["v(vinp_s)", "v(vinn_s)", "v(voutp)", "v(voutn)", "v(d1)", "v(d0)",
              "v(vrefp)", "v(vrefn)", "v(vdd)"]


def stage_deck(e, folder, seq, title, out="stage.txt", tstep="0.2n"):
    """A whole-stage transient of the input sequence seq, with the comparators deciding."""
    pts = input_pwl(seq)
    L = ["* %s" % title]
    L += stage_includes(e, folder)
    L += ['.include "%s"' % os.path.join(ROOT, "benches", "cal_off.inc"), ""]
    L += ["* input, differential about VCM 0.55 V, through 50 ohm a side"]
    L += pwl_source("inp", "vinp", pts, +1) + pwl_source("inn", "vinn", pts, -1)
    # reltol 1e-3 (60 % of 1e-4's CPU time): G, S and vos as at 1e-4 within 5e-5, 2e-5 V and 1 uV,
    # t_samp within 2.5 ps, the fitted settling within 25 uV from p2 + 10 ns (tt, ss_cold); the KLU
    # solver gives the default one's figures to 1e-5 relative
    L += ["", ".options method=gear reltol=1e-3 klu", ".control",
          "save %s" % " ".join(STAGE_SAVE),
          "tran %s %.4gn" % (tstep, len(seq) * T * 1e9),
          "set wr_singlescale", "set wr_vecnames",
          "wrdata %s %s" % (out, " ".join(STAGE_SAVE)),
          ".endc", ".end", ""]
    return "\n".join(L)


def bench_deck(e, folder, name):
    """benches/NAME.sp with the stage through the netlist (its includes of the stage, the
    common bench and cal_off replaced), at the header's corner and temperature."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as f:
        text = f.read()
    inc = {"../circuits/stage.spice": "\n".join(stage_includes(e, folder)[:3]),
           "stage_tb.inc": '.include "%s"' % os.path.join(ROOT, "benches", "stage_tb.inc"),
           "cal_off.inc": '.include "%s"' % os.path.join(ROOT, "benches", "cal_off.inc")}
    for k, v in inc.items():
        pat = re.compile(r"^\s*\.include\s+%s\s*$" % re.escape(k), re.M)
        if len(pat.findall(text)) != 1:
            raise ParamsError("benches/%s.sp does not include %s once" % (name, k))
        text = pat.sub(lambda m: v, text)
    return text


def ron_deck(e):
    """The switch probes (model/ron.sp) on the corner's header."""
    return "\n".join(["* ron: the input switch's R_on at seven DC levels",
                      '.include "%s"' % e["SIGNOFF_HEADER"],
                      '.include "%s"' % os.path.join(ROOT, "model", "ron.sp"), ".end", ""])


# --- reading a stage run (pure) ---------------------------------------------------------------

def stage_periods(sig, seq):
    """Per period: input at p1e fall (the source's), residue and code at T_RES, reference at
    the pins; checks the record against the planned sequence."""
    t = sig["time"]
    if t[-1] < (len(seq) - 1) * T + T_RES:
        raise ParamsError("the record ends at %.4g s, before the last period's residue" % t[-1])
    rows = []
    for k, item in enumerate(seq):
        t0 = k * T
        vdd = wave.at(t, sig["v(vdd)"], t0 + T_RES)
        vin = wave.at(t, sig["v(vinp_s)"], t0 + P1E_FALL) - wave.at(t, sig["v(vinn_s)"], t0 + P1E_FALL)
        planned = 0.0 if isinstance(item, tuple) else float(item)
        if abs(vin - planned) > 1e-4:
            raise ParamsError("period %d: input %.5f V at p1e fall, planned %.5f V" % (k, vin, planned))
        vres = wave.at(t, sig["v(voutp)"], t0 + T_RES) - wave.at(t, sig["v(voutn)"], t0 + T_RES)
        try:
            d = wave.code(wave.at(t, sig["v(d1)"], t0 + T_RES), wave.at(t, sig["v(d0)"], t0 + T_RES), vdd)
        except wave.WaveError as err:
            raise ParamsError("period %d: %s" % (k, err)) from None
        vref = wave.at(t, sig["v(vrefp)"], t0 + T_RES) - wave.at(t, sig["v(vrefn)"], t0 + T_RES)
        if abs(vref - VREF_NOMINAL) > VREF_TOLERANCE:
            raise ParamsError("period %d: reference %.4f V at the pins" % (k, vref))
        rows.append({"k": k, "item": item, "vin": vin, "vres": vres, "d": d, "vref": vref})
    return rows


def expected_d(vin):
    """The decision the nominal thresholds give (the stage's must agree away from them)."""
    return 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)


# --- static fit (pure) ------------------------------------------------------------------------

def fit_static(vin, d, vres):
    """Least squares vres = G vin - S D + vos: returns G, S, vos, the rms residual and the
    standard errors of G and S."""
    vin, d, vres = (np.asarray(x, dtype=float) for x in (vin, d, vres))
    if len(vin) < 4 or not (len(vin) == len(d) == len(vres)):
        raise ParamsError("static fit needs at least four points of each")
    if len(set(np.sign(d).astype(int).tolist())) < 3:
        raise ParamsError("static fit needs inputs in all three decision segments")
    A = np.column_stack([vin, -d, np.ones_like(vin)])
    coef, _, rank, _ = np.linalg.lstsq(A, vres, rcond=None)
    if rank < 3:
        raise ParamsError("static fit is singular")
    rest = vres - A @ coef
    dof = max(len(vin) - 3, 1)
    s2 = float(rest @ rest) / dof
    cov = s2 * np.linalg.inv(A.T @ A)
    G, S, vos = (float(c) for c in coef)
    if not (1.5 < G < 2.5 and 0.35 < S < 0.65):
        raise ParamsError("static fit G = %.4f, S = %.4f V: not a 1.5-bit stage's residue" % (G, S))
    return {"G": G, "S": S, "vos": vos, "rms": math.sqrt(float(np.mean(rest ** 2))),
            "sG": math.sqrt(cov[0, 0]), "sS": math.sqrt(cov[1, 1])}


def split_gain(G, S, vref, sG=0.0, sS=0.0, a_beta_max=A_BETA_MAX):
    """cs_cf, a_beta and vref that give vres = G vin - S D exactly with the model's equation
    ((1 + r) vin - r D vref)/k: k = vref/(G vref - S), r = G k - 1, A beta = 1/(k - 1). When
    k - 1 is negative, or within three standard errors of zero, A beta = a_beta_max and vref
    is moved to keep S (G is kept through r). Returns (cs_cf, a_beta, vref, note)."""
    if not (G > 0 and S > 0 and vref > 0 and G * vref > S):
        raise ParamsError("no gain split for G %.5f, S %.5f, vref %.5f" % (G, S, vref))
    k = vref / (G * vref - S)
    # propagate the fit's errors to k: dk/dG = -vref^2/(G vref - S)^2, dk/dS = vref/(G vref - S)^2
    den = (G * vref - S) ** 2
    sk = math.hypot(vref * vref / den * sG, vref / den * sS)
    kmin = 1.0 + 1.0 / a_beta_max
    if k - 1.0 > max(3.0 * sk, 1.0 / a_beta_max):
        return G * k - 1.0, 1.0 / (k - 1.0), vref, ""
    k = kmin
    r = G * k - 1.0
    vref_eff = S * k / r
    note = ("k - 1 = %.3g (+-%.2g) is not resolved from the fit: A beta set to %.3g and vref to "
            "%.6f V, which keep G and S" % (vref / (G * vref - S) - 1.0, sk, a_beta_max, vref_eff))
    return r, a_beta_max, vref_eff, note


# --- sampling instant (pure) ------------------------------------------------------------------

def t_samp_from_ramps(held_up, held_down, slope, tau_mid):
    """t_samp from the held values of two ramps through 0 V at p1e fall, slopes +slope and
    -slope: held = slope (t_samp - tau_mid) + offset, so the offset cancels in the difference."""
    if not slope > 0:
        raise ParamsError("ramp slope must be positive")
    return (held_up - held_down) / (2.0 * slope) + tau_mid


def tau_at(tau_tab, v):
    """The model's tau_sw(v): linear between LEVELS, flat outside (as stage_model.sv)."""
    return float(np.interp(v, LEVELS, [tau_tab[level_name(x)] for x in LEVELS]))


# --- dynamics (pure) --------------------------------------------------------------------------

def settle_wave(t, vfin, slew, tau, k_d, tau_d):
    """The model's residue t after p2 rise (stage_model.sv, vres_at): from 0, a slew-limited
    segment at `slew`, then vfin - e_lin ((1 - k_d) exp(-t/tau) + k_d exp(-t/tau_d))."""
    t = np.asarray(t, dtype=float)
    sgn = 1.0 if vfin >= 0 else -1.0
    e_lin = slew / ((1.0 - k_d) / tau + k_d / tau_d)
    if sgn * vfin > e_lin:
        t_sl = (sgn * vfin - e_lin) / slew
    else:
        t_sl, e_lin = 0.0, sgn * vfin
    tl = np.maximum(t - t_sl, 0.0)
    lin = vfin - sgn * e_lin * ((1.0 - k_d) * np.exp(-tl / tau) + k_d * np.exp(-tl / tau_d))
    return np.where(t < t_sl, sgn * slew * t, lin)


def levenberg_marquardt(res, x0, iters=200, h=1e-6, tol=1e-12):
    """Minimise sum(res(x)^2) from x0 (Levenberg-Marquardt with a forward-difference Jacobian;
    no library on this machine's CI has one). Returns (x, cost)."""
    x = np.asarray(x0, dtype=float)
    r = res(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(iters):
        J = np.empty((len(r), len(x)))
        for i in range(len(x)):
            xi = x.copy()
            xi[i] += h
            J[:, i] = (res(xi) - r) / h
        g = J.T @ r
        H = J.T @ J
        improved = False
        while lam < 1e12:
            step = np.linalg.solve(H + lam * np.diag(np.diag(H) + 1e-12), -g)
            xn = x + step
            rn = res(xn)
            cn = float(rn @ rn)
            if math.isfinite(cn) and cn < cost:
                improved = True
                break
            lam *= 10.0
        if not improved:
            break
        done = cost - cn <= tol * (cost + tol)
        x, r, cost = xn, rn, cn
        lam = max(lam / 10.0, 1e-12)
        if done:
            break
    return x, cost


FLOOR = 0.2e-3     # weighting floor of the dynamic fit, V


def _unpack(x):
    x = np.clip(x, -30.0, 30.0)
    return (1e9 * math.exp(x[0]), 1e-9 * math.exp(x[1]), 1.0 / (1.0 + math.exp(-x[2])),
            1e-9 * math.exp(x[3]))


def fit_dynamics(steps, t_from=0.1e-9, t_to=P2_FALL - P2_RISE - 0.2e-9, dt=0.05e-9):
    """slew, tau, k_d, tau_d of settle_wave fitted to residue steps. steps: list of (t, v) with
    t from p2 rise (s) and v the residue (V); each step's final value is its last sample's.
    Cost: sum of ((model - v)/(|v - vfin| + FLOOR))^2 on a uniform grid. Returns a dict with the
    four parameters and the worst |model - v| at 10 and 20 ns."""
    grid = np.arange(t_from, t_to, dt)
    data = []
    for t, v in steps:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
        if len(t) < 20 or t[0] > t_from or t[-1] < t_to:
            raise ParamsError("a step record does not cover %.1f-%.1f ns after p2 rise"
                              % (t_from * 1e9, t_to * 1e9))
        vg = np.interp(grid, t, v)
        vfin = float(np.interp(t_to, t, v))
        if abs(vfin) < 0.2:
            raise ParamsError("a step settles to %.3f V: not a full-scale step" % vfin)
        data.append((vg, vfin, 1.0 / (np.abs(vg - vfin) + FLOOR)))

    def res(x):
        slew, tau, k_d, tau_d = _unpack(x)
        return np.concatenate([(settle_wave(grid, vfin, slew, tau, k_d, tau_d) - vg) * w
                               for vg, vfin, w in data])

    best = None
    for slew0 in (0.3, 1.0, 3.0):           # V/ns
        for tau_d0 in (3.0, 10.0):          # ns
            for kd0 in (0.03, 0.3):
                x0 = [math.log(slew0), math.log(1.0), math.log(kd0 / (1 - kd0)), math.log(tau_d0)]
                x, c = levenberg_marquardt(res, x0)
                if best is None or c < best[1]:
                    best = (x, c)
    slew, tau, k_d, tau_d = _unpack(best[0])
    if tau_d < tau:    # name the slower pole the doublet's
        tau, tau_d, k_d = tau_d, tau, 1.0 - k_d
    out = {"slew": slew, "tau": tau, "k_d": k_d, "tau_d": tau_d, "cost": best[1]}
    for tag, tm in (("e10", 10e-9), ("e20", 20e-9)):
        out[tag] = max(abs(float(settle_wave(tm, vfin, slew, tau, k_d, tau_d)) - float(np.interp(tm, grid, vg)))
                       for vg, vfin, _ in data)
    return out


def step_record(sig, k):
    """The residue of period k from p2 rise to p2 fall: (t from p2 rise, vres)."""
    t0 = k * T + P2_RISE
    tw, vp = wave.window(sig["time"], sig["v(voutp)"], t0, k * T + P2_FALL)
    _, vn = wave.window(sig["time"], sig["v(voutn)"], t0, k * T + P2_FALL)
    return tw - t0, vp - vn


# --- noise and thresholds (pure) --------------------------------------------------------------

def noise_figures(text):
    """sig_samp and sig_hold (V), and Cs + Cf (F), from the noise deck's output."""
    m = comp.parse_measures(text, ["noise_sampled_uv", "noise_hold_uv", "noise_c_sf_pf"])
    samp, hold, csf = m["noise_sampled_uv"], m["noise_hold_uv"], m["noise_c_sf_pf"]
    if not (0 < samp < 5000 and 0 < hold < 5000):
        raise ParamsError("noise %.4g / %.4g uV is not plausible" % (samp, hold))
    if not 0.05 < csf < 10:
        raise ParamsError("Cs + Cf = %.4g pF is not plausible" % csf)
    return {"sig_samp": samp * 1e-6, "sig_hold": 2.0 * hold * 1e-6, "c_sf": csf * 1e-12}


NOISE_ENDS = (-20.0, 85.0)   # the specification's temperature range, C

_TEMP = re.compile(r"^[ \t]*\.temp\b.*$", re.I | re.M)
_OPTION_TEMP = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.I | re.M)


def header_at(text, temp):
    """The corner's header with its one .temp line set to temp (C)."""
    n = len(_TEMP.findall(text))
    if n != 1:
        raise ParamsError("the corner's header holds %d .temp lines, not one" % n)
    if _OPTION_TEMP.search(text):
        raise ParamsError("the corner's header sets temp in an .option line too")
    return _TEMP.sub(".temp %g" % temp, text)


def end_name(temp):
    """The folder of the noise deck at one end: noise_m20, noise_85."""
    return "noise_" + ("m%g" % -temp if temp < 0 else "%g" % temp)


def noise_total(f):
    """The noise deck's noise_uv, V: sampled and input-referred hold noise in quadrature."""
    return math.hypot(f["sig_samp"], f["sig_hold"] / 2.0)


def noisier(ends):
    """Of [(temp, noise_figures), ...] the end of the larger total, all its figures kept
    together; an equal total keeps the first."""
    if not ends:
        raise ParamsError("no noise run to choose from")
    best = max(ends, key=lambda end: noise_total(end[1]))   # max keeps the first of equals
    return dict(best[1], temp=best[0], ends=list(ends))


def noise_notes(noise):
    """One line an end, and the end the model takes."""
    notes = ["noise at %+g C: sampled %.2f uV, hold %.2f uV input-referred, total %.2f uV; "
             "Cs + Cf %.4f pF" % (t, 1e6 * f["sig_samp"], 0.5e6 * f["sig_hold"],
                                  1e6 * noise_total(f), 1e12 * f["c_sf"])
             for t, f in noise["ends"]]
    notes.append("noise: the model takes the %+g C end, the noisier (sig_samp, sig_hold and "
                 "Cs + Cf from its run)" % noise["temp"])
    return notes


def tau_table(ron, c_sf):
    """The switch's tau at each level: R_on (ohm, by level name) times Cs = (Cs + Cf)/2."""
    if not c_sf > 0:
        raise ParamsError("Cs + Cf = %r F" % (c_sf,))
    return {k: r * c_sf / 2.0 for k, r in ron.items()}


# --- the block simulations --------------------------------------------------------------------

def _sub(e, name):
    folder = os.path.join(e["SIGNOFF_DIR"], "params", name)
    os.makedirs(folder, exist_ok=True)
    return folder


def run_stage(e):
    """The whole-stage run of STAGE_SEQ: static fit, dynamics and the ramps' held values."""
    folder = _sub(e, "stage")
    title = "params: whole stage, static points, full-scale steps and two ramps"
    try:
        comp.run_ngspice(folder, stage_deck(e, folder, STAGE_SEQ, title))
    except comp.BenchError:
        # A transient that stops with "timestep too small" (seen once, at ss_cold with a slower
        # input switch) is run once more, in a folder of its own, with a four times finer print
        # step, which also bounds the internal step; any other failure, or a second one, stands.
        with open(os.path.join(folder, "run.log")) as f:
            if "Timestep too small" not in f.read():
                raise
        folder = _sub(e, "stage_fine")
        comp.run_ngspice(folder, stage_deck(e, folder, STAGE_SEQ, title + " (finer step)",
                                            tstep="0.05n"))
    return analyse_stage(wave.read(os.path.join(folder, "stage.txt")))


def analyse_stage(sig):
    """The static fit, the dynamics and the ramps' held values from the stage run's record."""
    wave.need(sig, "time", *STAGE_SAVE)
    rows = stage_periods(sig, STAGE_SEQ)
    static = [r for r in rows[STAGE_WARMUP:] if not isinstance(r["item"], tuple)]
    # each D is checked against the thresholds that the comparator search finds (check_codes,
    # in assemble), not against the nominal ones: a sub-ADC whose thresholds moved still gets
    # its static fit, and the model carries the moved thresholds
    fs = fit_static([r["vin"] for r in static], [r["d"] for r in static], [r["vres"] for r in static])
    vref_pins = float(np.mean([r["vref"] for r in static]))
    ramps = [r for r in rows if isinstance(r["item"], tuple)]
    if [r["item"][1] for r in ramps] != [1, -1] or any(r["d"] != 0 for r in ramps):
        raise ParamsError("the ramp periods are not one up and one down with D = 0")
    held = {r["item"][1]: (r["vres"] - fs["vos"]) / fs["G"] for r in ramps}
    dyn = fit_dynamics([step_record(sig, k) for k in STAGE_STEPS])
    return {"static": fs, "vref_pins": vref_pins, "held_up": held[1], "held_down": held[-1],
            "dyn": dyn, "rows": rows, "static_rows": static}


CODE_MARGIN = 0.005   # V: a static input this close to a found threshold is not checked


def check_codes(rows, thr_p, thr_n, margin=CODE_MARGIN):
    """Each static period's D must be the one the found thresholds give (inputs within margin
    of a threshold left out); the static fit also needs every decision segment."""
    for r in rows:
        v = r["vin"]
        if abs(v - thr_p) < margin or abs(v - thr_n) < margin:
            continue
        want = 1 if v > thr_p else (-1 if v < thr_n else 0)
        if r["d"] != want:
            raise ParamsError("period %d: D = %+d at %.3f V, thresholds %+.4f / %+.4f V"
                              % (r["k"], r["d"], v, thr_p, thr_n))
    if {r["d"] for r in rows} != {-1, 0, 1}:
        raise ParamsError("the static inputs do not reach all three decisions")


def run_ron(e):
    """The input switch's R_on (ohm) at the seven levels, by level name (model/ron.sp)."""
    folder = _sub(e, "ron")
    comp.run_ngspice(folder, ron_deck(e))
    table = sampler.ron_table(wave.read(os.path.join(folder, "sampler_ron.txt")))
    if sorted(round(v, 2) for v in table) != list(LEVELS):
        raise ParamsError("R_on probes at %s V, planned %s" % (sorted(table), LEVELS))
    out = {}
    for v, r in table.items():
        if not 1.0 < r < 1e4:
            raise ParamsError("R_on %.4g ohm at %.2f V is not a switch that is on" % (r, v))
        out[level_name(v)] = r
    return out


def run_comp(e):
    """The two thresholds with their offsets: benches/comp.py's bisection, in a folder of its own."""
    ce = dict(e, SIGNOFF_DIR=_sub(e, "comp"))
    with comp.Thresholds(ce) as th:
        thr_p, thr_n = comp.search_pair(th.decide2, (comp.THR_NOM - comp.SPAN, comp.THR_NOM + comp.SPAN),
                                        (-comp.THR_NOM - comp.SPAN, -comp.THR_NOM + comp.SPAN), comp.RES)
    return {"thr_p": thr_p, "thr_n": thr_n, "runs": th.n}


def run_noise(e):
    """The noise deck at both ends of the range, whatever the corner's own temperature, each on
    a copy of the corner's header in its own folder: the noisier end's figures (noisier)."""
    with open(e["SIGNOFF_HEADER"]) as f:
        text = f.read()
    ends = []
    for temp in NOISE_ENDS:
        folder = _sub(e, end_name(temp))
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as f:
            f.write(header_at(text, temp))
        ee = dict(e, SIGNOFF_HEADER=header, SIGNOFF_TEMP="%g" % temp)
        ends.append((temp, noise_figures(comp.run_ngspice(folder, bench_deck(ee, folder, "noise")))))
    return noisier(ends)


def assemble(stage, ron, thr, noise):
    """The parameter dict from the four simulations' results, and notes to print."""
    fs = stage["static"]
    check_codes(stage["static_rows"], thr["thr_p"], thr["thr_n"])
    cs_cf, a_beta, vref, note = split_gain(fs["G"], fs["S"], stage["vref_pins"], fs["sG"], fs["sS"])
    p = {"vref": vref, "cs_cf": cs_cf, "a_beta": a_beta, "vos": fs["vos"],
         "thr_p": thr["thr_p"], "thr_n": thr["thr_n"], "vcm": VCM}
    tau = tau_table(ron, noise["c_sf"])
    p.update(tau)
    p["t_samp"] = t_samp_from_ramps(stage["held_up"], stage["held_down"], RAMP_SLOPE,
                                    tau_at(tau, VCM))
    for k in ("slew", "tau", "k_d", "tau_d"):
        p[k] = stage["dyn"][k]
    p["sig_samp"], p["sig_hold"] = noise["sig_samp"], noise["sig_hold"]
    notes = ["static fit: G = %.6f, S = %.6f V, vos = %.4f mV, rms residual %.1f uV; "
             "reference at the pins %.5f V" % (fs["G"], fs["S"], 1e3 * fs["vos"], 1e6 * fs["rms"],
                                               stage["vref_pins"]),
             "dynamics fit to the full-scale steps: worst |model - transistor| %.3f mV at p2 + 10 ns, "
             "%.3f mV at p2 + 20 ns" % (1e3 * stage["dyn"]["e10"], 1e3 * stage["dyn"]["e20"]),
             "threshold search: %d runs" % thr["runs"],
             "input switch: tau = R_on x %.4f pF (Cs, half of the noise deck's Cs + Cf)"
             % (0.5e12 * noise["c_sf"])] + noise_notes(noise)
    if note:
        notes.append(note)
    return p, notes


def simulate(e):
    """The four block simulations at the corner and seed of e (benches/comp.py's env()), one
    ngspice run at a time, the short ones first."""
    return {"ron": run_ron(e), "comp": run_comp(e), "stage": run_stage(e), "noise": run_noise(e)}


def from_results(res, log=print):
    """The parameter dict from simulate()'s results; the fit's notes go to log."""
    p, notes = assemble(res["stage"], res["ron"], res["comp"], res["noise"])
    for n in notes:
        log("params: " + n)
    return p


def build(e=None, folder=None, log=print):
    """The parameter dict at the corner and seed of e (benches/comp.py's env(); read from the
    process environment when e is None or a plain environment), from the block simulations in
    folder/params/ (default $SIGNOFF_DIR/params/)."""
    if e is None or "vdd" not in e:
        e = comp.env()
    if folder:
        e = dict(e, SIGNOFF_DIR=folder)
    return from_results(simulate(e), log)


def report(p):
    return "\n".join("model_%s = %.6g" % (n, p[n]) for n in NAMES)


def main():
    e = comp.env()
    p = build(e)
    path = os.path.join(e["SIGNOFF_DIR"], "params.txt")
    write(path, p, header=["stage model parameters, corner %s, seed %s (model/params.py)"
                           % (e["SIGNOFF_CORNER"], e["SIGNOFF_SEED"] or "none")])
    print(report(p))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParamsError, comp.BenchError, wave.WaveError, OSError) as err:
        print("params failed: %s" % err, file=sys.stderr)
        sys.exit(1)
