#!/usr/bin/env python3
"""comp bench: the sub-ADC's two thresholds by bisection, and the decision hold (F7)."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VCM = 0.55             # input and reference common mode, V
VREFP, VREFN = 0.80, 0.30
THR_NOM = 0.125        # +-VREF/4, V
SPAN = 0.250           # search range about each nominal threshold, V
RES = 0.0005           # resolution: two end checks, ten halvings, a check 1 mV either side (14 steps)
T = 50e-9              # clock period
P1_RISE, P1_FALL = 1.0e-9, 23.0e-9
P2_RISE, P2_FALL = 25.0e-9, 48.0e-9
T_READ = 27.9e-9       # decision read 4.9 ns after the strobe (at a found threshold it comes
                       # within 0.9 ns at ss_cold); 47.9 ns, a run a step and four hold periods
                       # gave the same figures (delays to 0.1 ps) at tt and ss_cold, 8 seeds,
                       # at 40 s of CPU a seed against 26 s
TSTEP = "50p"          # print step, also the largest internal step (edges are 100 ps); within a
                       # fraction of a millivolt of a threshold the outcome depends on the step,
                       # so every step of a search uses this one
TSTEP_HOLD = TSTEP     # hold run: at 100 ps its transient stopped (timestep too small) at ff,
                       # 1.08 V, 85 C with the latch at its threshold; 50 ps runs there
HOLD_PERIODS = 3       # two at the threshold (a third repeated the second to 0.02 ps), one at
                       # 1 mV overdrive
OVERDRIVE = 0.001


class BenchError(RuntimeError):
    """A simulation failed, or its output is missing or garbled."""


# --- bisection (pure) -------------------------------------------------------------------

def _bisect(lo, hi, res):
    """Generator: yields inputs to try, receives decisions, returns the threshold.

    The decision must be False at lo and True at hi (a rising transition), and False
    again at 2 res below the found threshold and True at 2 res above it; else the decider
    is not monotone (or has the wrong sign), and it raises.
    """
    if not hi > lo or not res > 0:
        raise ValueError("bad search range or resolution")
    if (yield lo):
        raise BenchError("decision already true at the low end %.4f: not monotone or wrong sign" % lo)
    if not (yield hi):
        raise BenchError("decision still false at the high end %.4f: not monotone or wrong sign" % hi)
    while hi - lo > res:
        mid = 0.5 * (lo + hi)
        if (yield mid):
            hi = mid
        else:
            lo = mid
    thr = 0.5 * (lo + hi)
    if (yield thr - 2 * res) or not (yield thr + 2 * res):
        raise BenchError("decision not monotone about the found threshold %.4f" % thr)
    return thr


def _drive(gens, decide_all):
    """Run several bisections in lockstep. decide_all gets one input per search (a search
    that has ended keeps its last input) and returns one decision per search."""
    results = [None] * len(gens)
    asks = [next(g) for g in gens]
    while any(r is None for r in results):
        answers = list(decide_all(list(asks)))
        if len(answers) != len(gens):
            raise BenchError("decider gave %d answers for %d inputs" % (len(answers), len(gens)))
        for i, a in enumerate(answers):
            if results[i] is not None:
                continue
            if a not in (True, False):
                raise BenchError("decision is not a boolean: %r" % (a,))
            try:
                asks[i] = gens[i].send(bool(a))
            except StopIteration as stop:
                results[i] = stop.value
    return results


def search(decide, lo, hi, res):
    """Threshold of a decider that is False below it and True above it, to within res/2."""
    return _drive([_bisect(lo, hi, res)], lambda xs: [decide(xs[0])])[0]


def search_pair(decide2, range_a, range_b, res):
    """Two searches in lockstep, one run a step: decide2(xa, xb) -> (da, db)."""
    ra, rb = _drive([_bisect(range_a[0], range_a[1], res), _bisect(range_b[0], range_b[1], res)],
                    lambda xs: decide2(xs[0], xs[1]))
    return ra, rb


def threshold_errors_mv(thr_p, thr_n):
    """Found thresholds (V) minus the nominal +125 mV and -125 mV, in mV, signed."""
    return 1e3 * (thr_p - THR_NOM), 1e3 * (thr_n + THR_NOM)


# --- ngspice output (pure) --------------------------------------------------------------

# A "singular matrix" or a gmin stepping that a later stepping resolves is no failure;
# source stepping failing (the last resort) or a failed transient op is.
_FAIL = re.compile(r"(^\s*Error\b|^\s*ERROR\b|Simulation interrupted|[Tt]imestep too small"
                   r"|doAnalyses|aborted|no simulations run|could not find|source stepping failed"
                   r"|[Oo]p failed|Transient solution failed|not found|unknown subckt|unknown parameter"
                   r"|incomplete or empty netlist)", re.M)
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_log(text):
    """Raise on any sign of a failed ngspice run."""
    m = _FAIL.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())]
        raise BenchError("ngspice failed: %s" % line.strip())


def parse_measures(text, names):
    """Values of ngspice '.meas' results 'name = value', each exactly once; else raise."""
    out = {}
    for name in names:
        hits = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
        if len(hits) != 1:
            raise BenchError("measure %s found %d times" % (name, len(hits)))
        if not re.fullmatch(_NUM, hits[0]):
            raise BenchError("measure %s is not a number: %r" % (name, hits[0]))
        out[name] = float(hits[0])
    return out


def logic_level(v, vdd):
    """1 above vdd/2, 0 below; a value off the rails by more than 10 % of vdd is garbled."""
    if not -0.1 * vdd <= v <= 1.1 * vdd:
        raise BenchError("logic level %.4g V outside the rails (vdd %.3g)" % (v, vdd))
    return v > 0.5 * vdd


def read_table(text, ncols):
    """wrdata table: rows of (time, value) pairs, ncols signals; returns columns [t, v1, ...]."""
    rows = []
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if len(f) != 2 * ncols:
            raise BenchError("wrdata row has %d fields, expected %d" % (len(f), 2 * ncols))
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise BenchError("wrdata row is not numeric: %r" % line)
        rows.append([vals[0]] + vals[1::2])
    if len(rows) < 10:
        raise BenchError("wrdata table has only %d rows" % len(rows))
    return [list(c) for c in zip(*rows)]


# --- hold and delay checks (pure) -------------------------------------------------------

def hold_ok(t, d1, d0, vdd, periods, margin=0.1e-9, t_clear=2e-9):
    """D (latched d1 d0) legal and constant: never 11 (both above vdd/2) from the first
    clear in p1 (t_clear; before it the latch holds its power-up state) onwards, and
    each bit at a full logic level (below 0.2 vdd or above 0.8 vdd) and unchanged from p2
    rise to p2 fall in every period. Returns True or False."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    for x, v1, v0 in zip(t, d1, d0):
        if x >= t_clear and v1 > 0.5 * vdd and v0 > 0.5 * vdd:
            return False
    for k in range(periods):
        a, b = k * T + P2_RISE + margin, k * T + P2_FALL - margin
        idx = [i for i, x in enumerate(t) if a <= x <= b]
        if not idx:
            raise BenchError("no samples in the p2 window of period %d" % (k + 1))
        for bit in (d1, d0):
            vals = [bit[i] for i in idx]
            if not (max(vals) < lo or min(vals) > hi):
                return False
    return True


def crossing(t, v, level, t_from, t_to, rising=True):
    """First time in [t_from, t_to] at which v crosses level in the given direction
    (linear interpolation), or None."""
    for i in range(1, len(t)):
        if t[i] < t_from or t[i - 1] > t_to:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if t_from <= tc <= t_to:
                return tc
    return None


def decision_delay(t, clk, outa, outb, vdd, t_from, t_to):
    """Strobe rise (vdd/2) to the first of the comparator's two outputs rising through
    vdd/2, within [t_from, t_to]; raises if the strobe does not rise or neither output does."""
    tc = crossing(t, clk, 0.5 * vdd, t_from, t_to, rising=True)
    if tc is None:
        raise BenchError("strobe does not rise in %.1f-%.1f ns" % (t_from * 1e9, t_to * 1e9))
    hits = [x for x in (crossing(t, o, 0.5 * vdd, tc, t_to, rising=True) for o in (outa, outb))
            if x is not None]
    if not hits:
        raise BenchError("no decision after the strobe at %.2f ns" % (tc * 1e9))
    return min(hits) - tc


def worst(values):
    """The largest of the values (the slowest decision)."""
    if not values:
        raise BenchError("nothing to pick the worst of")
    return max(values)


# --- decks and runs ---------------------------------------------------------------------

def env():
    # SIGNOFF_SEED is absent in a run without mismatch
    keys = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise BenchError("environment lacks %s" % ", ".join(missing))
    e = {k: os.environ[k] for k in keys}
    e["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "none")
    e["vdd"] = float(e["SIGNOFF_VDD"])
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(e[k]):
            raise BenchError("%s names no file: %s" % (k, e[k]))
    e["PDK_ROOT"] = os.environ.get("PDK_ROOT", "")
    if not os.path.isdir(os.path.join(e["PDK_ROOT"], "ihp-sg13g2")):
        raise BenchError("PDK_ROOT holds no ihp-sg13g2 kit")
    return e


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    lines = ["set num_threads=1",
             "setcs sourcepath = ( $sourcepath %s )" % models]
    lines += ["osdi '%s/%s'" % (osdi, f)
              for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def deck(e, vdp, vdn, hold=False):
    """One run: copies A (upper threshold, input vdp) and B (lower threshold, input vdn)."""
    vdd = e["vdd"]
    stdcells = os.path.join(e["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    L = ["* comp bench: sub-ADC thresholds (%s)" % ("hold at the thresholds" if hold else "one bisection step"),
         '.include "%s"' % e["SIGNOFF_HEADER"],
         '.include "%s"' % e["SIGNOFF_NETLIST"],
         '.include "%s"' % os.path.join(ROOT, "circuits", "subadc.spice"),
         '.include "%s"' % stdcells]
    if hold:
        L.append('.include "%s"' % os.path.join(ROOT, "circuits", "logic.spice"))
    L += ["",
          "* supplies: the sub-ADCs on their own Vdda so their power can be read",
          "Vdd vdd 0 {vdd}",
          "Vdda vdda 0 {vdd}",
          "* references, each through 5 ohm with 200 pF (MIM, 365u x 365u) as in the stage bench",
          "Vrp vrp_s 0 %.3f" % VREFP, "Rrp vrp_s vrefp 5", "XCrp vrefp 0 cap_cmim w=365u l=365u",
          "Vrn vrn_s 0 %.3f" % VREFN, "Rrn vrn_s vrefn 5", "XCrn vrefn 0 cap_cmim w=365u l=365u",
          "* clocks: 100 ps edges centred on the nominal instants, each through 50 ohm",
          "Vp1 p1_s 0 PULSE(0 {vdd} 0.95n 100p 100p 21.9n 50n)", "Rp1 p1_s p1 50"]
    if hold:
        L += ["Vp1e p1e_s 0 PULSE(0 {vdd} 0.95n 100p 100p 21.4n 50n)", "Rp1e p1e_s p1e 50",
              "Vp2 p2_s 0 PULSE(0 {vdd} 24.95n 100p 100p 22.9n 50n)", "Rp2 p2_s p2 50",
              "* no calibration force: cal_en, cal_d1, cal_d0 low through 1 kohm",
              "Rcal_en cal_en 0 1k", "Rcal_d1 cal_d1 0 1k", "Rcal_d0 cal_d0 0 1k"]
    for tag, vd in (("a", vdp), ("b", vdn)):
        # the input steps from VCM at 2 ns (100 ps edges); in the hold run it moves 1 mV
        # further (overdrive) while p1 is high in the last period
        if hold:
            sgn = 1.0 if tag == "a" else -1.0
            t_od = (HOLD_PERIODS - 1) * T + 5e-9
            vo = vd + sgn * OVERDRIVE
            wave = lambda side: "PWL(0 %.6f 2n %.6f 2.1n %.6f %.4gn %.6f %.4gn %.6f)" % (
                VCM, VCM, VCM + side * vd / 2, t_od * 1e9, VCM + side * vd / 2,
                t_od * 1e9 + 0.1, VCM + side * vo / 2)
        else:
            wave = lambda side: "PWL(0 %.6f 2n %.6f 2.1n %.6f)" % tuple(input_pwl(vd, side)[1::2])
        L += ["* copy %s: input %.4f V differential through 50 ohm" % (tag.upper(), vd),
              "Vip%s vip%s_s 0 %s" % (tag, tag, wave(+1)), "Rip%s vip%s_s vinp%s 50" % (tag, tag, tag),
              "Vin%s vin%s_s 0 %s" % (tag, tag, wave(-1)), "Rin%s vin%s_s vinn%s 50" % (tag, tag, tag)]
        if hold:
            L += ["* the stage's logic: strobe clk{t}, decision latch d1{t} d0{t}".format(t=tag),
                  "Xl{t} p1 p1e p2 c1{t} c0{t} cal_en cal_d1 cal_d0 p1d{t} p1b{t} p1ed{t} p2d{t} p2b{t}"
                  " clk{t} d1{t} d0{t} rpd{t} rpdb{t} rnd{t} rndb{t} rzd{t} rzdb{t} vdd 0 logic".format(t=tag)]
        else:
            L += ["* strobe: a kit x4 inverter from p1, as in the stage's logic",
                  "Xstb{t} clk{t} p1 vdd 0 sg13g2_inv_4".format(t=tag)]
        L += ["Xs{t} vinp{t} vinn{t} vrefp vrefn clk{t} c1{t} c0{t} vdda 0 subadc".format(t=tag)]
    # the KLU solver: the same thresholds and hold flags as the default one (tt, ss_cold, two seeds)
    L += ["", ".options method=gear klu"]
    if hold:
        tstop = HOLD_PERIODS * T - 1e-9
        sigs = ["clka", "c1a", "xsa.nu", "d1a", "d0a", "clkb", "c0b", "xsb.nl", "d1b", "d0b"]
        L += [".control",
              "save %s i(Vdda)" % " ".join("v(%s)" % s for s in sigs),
              "tran %s %.4gn" % (TSTEP_HOLD, tstop * 1e9),
              "meas tran iavg avg i(Vdda) from=%.4gn to=%.4gn" % (T * 1e9, 2 * T * 1e9),
              "wrdata hold.txt %s" % " ".join("v(%s)" % s for s in sigs),
              ".endc"]
    else:
        # the search's steps come one by one through the session (step_commands)
        L += [".control", "save v(c1a) v(c0b) v(xsa.tap5) v(xsb.tap3)", ".endc"]
    L += [".end", ""]
    return "\n".join(L)


def input_pwl(vd, side):
    """A search step's input on one side: VCM, stepping at 2 ns (100 ps edge) to VCM +- vd/2."""
    return [0.0, VCM, 2e-9, VCM, 2.1e-9, VCM + side * vd / 2]


def step_commands(vdp, vdn):
    """One search step in the session: both copies' inputs, a transient to T_READ, the ladder
    taps at t = 0 (the mismatch's fingerprint) and the two decisions."""
    cmds = []
    for tag, vd in (("a", vdp), ("b", vdn)):
        for src, side in (("vip", +1), ("vin", -1)):
            cmds.append("alter @%s%s[pwl] = [ %s ]" % (src, tag, " ".join(
                "%.6f" % x if i % 2 else "%.4g" % x for i, x in enumerate(input_pwl(vd, side)))))
    return cmds + ["tran %s %.4gn" % (TSTEP, T_READ * 1e9 + 0.05),
                   "meas tran fpa find v(xsa.tap5) at=0",
                   "meas tran fpb find v(xsb.tap3) at=0",
                   "meas tran da find v(c1a) at=%.4gn" % (T_READ * 1e9),
                   "meas tran db find v(c0b) at=%.4gn" % (T_READ * 1e9),
                   "destroy all"]


def _setup(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit(os.environ.get("PDK_ROOT", "")))
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


class Session:
    """One ngspice process in pipe mode on a deck, fed a step of commands at a time: the search's
    steps share one load of the kit's models (a third of a separate run's time). Each step's
    output goes to run.log and through check_log."""

    END = "@@ end of step @@"

    def __init__(self, folder, text):
        self.folder = folder
        env = _setup(folder, text)
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.p = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, env=env, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT)
        try:
            self.step([])
        except BenchError:
            self.close()
            raise

    def step(self, commands):
        try:
            self.p.stdin.write("\n".join(commands + ["echo " + self.END]) + "\n")
            self.p.stdin.flush()
        except OSError:
            raise BenchError("ngspice ended in %s" % self.folder) from None
        lines = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError("ngspice ended in %s" % self.folder)
            if line.rstrip().endswith(self.END) and "echo" not in line:   # not the command's echo
                break
            lines.append(line)
        out = "".join(lines)
        self.log.write(out)
        self.log.flush()
        check_log(out)
        return out

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
        except OSError:
            pass
        self.p.stdout.read()
        self.p.wait()
        self.log.close()


def run_ngspice(folder, text):
    """Write the deck and a one-thread start-up file in folder, run ngspice -b there,
    return its output; raise on any failure."""
    env = _setup(folder, text)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                       env=env)
    out = p.stdout + "\n" + p.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(out)
    if p.returncode != 0:
        raise BenchError("ngspice exited with %d in %s" % (p.returncode, folder))
    check_log(out)
    return out


class Thresholds:
    """The bisection steps in one session (folder search/) on one deck of two sub-ADC copies: A
    searched at the upper threshold (d1), B at the lower one (d0), so a step serves both
    searches; every step must draw the same mismatch. Use it in a with block, which ends the
    session."""

    def __init__(self, e):
        self.e = e
        self.n = 0
        self.fingerprint = None
        self.session = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.session is not None:
            self.session.close()
            self.session = None

    def decide2(self, vdp, vdn):
        self.n += 1
        if self.session is None:
            self.session = Session(os.path.join(self.e["SIGNOFF_DIR"], "search"),
                                   deck(self.e, vdp, vdn))
        out = self.session.step(["echo step %d: copy A at %.6f V, copy B at %.6f V" % (self.n, vdp, vdn)]
                                + step_commands(vdp, vdn))
        m = parse_measures(out, ["fpa", "fpb", "da", "db"])
        fp = (m["fpa"], m["fpb"])
        if self.fingerprint is None:
            self.fingerprint = fp
        elif fp != self.fingerprint:
            raise BenchError("step %d drew other mismatch than step 1 (ladder taps %r vs %r)"
                             % (self.n, fp, self.fingerprint))
        d1 = logic_level(m["da"], self.e["vdd"])
        d0 = logic_level(m["db"], self.e["vdd"])
        # copy A: d1 rises with the input; copy B: d0 = 1 below its threshold, so "not d0"
        return d1, not d0


def hold_run(e, thr_p, thr_n):
    """F7: each copy's input held at its found threshold, then 1 mV beyond, with the stage's
    decision latch; D must stay legal (never 11) and constant through p2. Also the decision
    delays (the slowest period at the threshold, and at 1 mV) and one sub-ADC's power."""
    folder = os.path.join(e["SIGNOFF_DIR"], "hold")
    out = run_ngspice(folder, deck(e, thr_p, thr_n, hold=True))
    iavg = parse_measures(out, ["iavg"])["iavg"]
    with open(os.path.join(folder, "hold.txt")) as f:
        cols = read_table(f.read(), 10)
    t, clka, c1a, nua, d1a, d0a, clkb, c0b, nlb, d1b, d0b = cols
    vdd = e["vdd"]
    res = {"f7_hold_ok_p": int(hold_ok(t, d1a, d0a, vdd, HOLD_PERIODS)),
           "f7_hold_ok_n": int(hold_ok(t, d1b, d0b, vdd, HOLD_PERIODS))}
    for tag, clk, oa, ob in (("p", clka, c1a, nua), ("n", clkb, c0b, nlb)):
        dl = [decision_delay(t, clk, oa, ob, vdd, k * T + 20e-9, k * T + P2_FALL)
              for k in range(HOLD_PERIODS)]
        res["t_dec_thr_%s_ns" % tag] = 1e9 * worst(dl[:-1])
        res["t_dec_1mv_%s_ns" % tag] = 1e9 * dl[-1]
    # Vdda feeds both copies; one sub-ADC is half of it (power drawn is -i(Vdda) * vdd)
    res["subadc_power_uw"] = -iavg * vdd / 2 * 1e6
    return res


def main():
    e = env()
    print("comp bench: corner %s, vdd %s V, %s C, seed %s"
          % (e["SIGNOFF_CORNER"], e["SIGNOFF_VDD"], e["SIGNOFF_TEMP"], e["SIGNOFF_SEED"]))
    with Thresholds(e) as th:
        thr_p, thr_n = search_pair(th.decide2, (THR_NOM - SPAN, THR_NOM + SPAN),
                                   (-THR_NOM - SPAN, -THR_NOM + SPAN), RES)
    print("threshold search: %d runs, upper %.2f mV, lower %.2f mV" % (th.n, thr_p * 1e3, thr_n * 1e3))
    ep, en = threshold_errors_mv(thr_p, thr_n)
    figs = {"thr_p_err_mv": ep, "thr_n_err_mv": en}
    figs.update(hold_run(e, thr_p, thr_n))
    for k in ("thr_p_err_mv", "thr_n_err_mv", "f7_hold_ok_p", "f7_hold_ok_n",
              "t_dec_thr_p_ns", "t_dec_thr_n_ns", "t_dec_1mv_p_ns", "t_dec_1mv_n_ns",
              "subadc_power_uw"):
        v = figs[k]
        print("%s = %s" % (k, v if isinstance(v, int) else "%.4g" % v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as err:
        print("comp bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
