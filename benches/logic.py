#!/usr/bin/env python3
"""logic bench: the calibration and correction logic (rtl/) in Icarus, around the stage's model.

Run by signoff once, with no corner (architecture, "Benches", row logic; the rows logic_bench
and logic_reset). In $SIGNOFF_DIR (else build/logic/) it
  1. writes one parameter file of the model (model/stage_model.sv) per case below, each a
     known answer: a stage gain that is not 2, threshold offsets, an output offset, noise on
     or off; the dynamics settle fully by p2 fall (tau 1 ns in 23 ns), so the residue at p2
     fall is the equation's final value plus noise;
  2. compiles benches/logic_tb.sv with the model and rtl/ (top logic_tb), and the reset test
     (top logic_reset_tb), with Icarus (iverilog -g2012);
  3. runs logic_tb once per case (its own +params and +seed) and logic_reset_tb once.
Each run's output is kept as CASE.log. Printed: failures (every case's failed checks, added),
reset_unknowns, and per case weight_err_lsb_CASE (estimate minus known answer),
recon_err_before_lsb_CASE and recon_err_after_lsb_CASE (worst reconstruction error over the
bench's 29 inputs), and cal_periods.
Exits non-zero on a compile error, a simulation that stops with an error or exit status (the
bench ends a run that passes its period limit with $fatal), or a line missing or unreadable.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ["model/stage_model.sv", "rtl/cal.sv", "rtl/correct.sv", "rtl/stage_cal.sv",
           "benches/logic_tb.sv"]

# The model's parameter names (interface of model/stage_model.sv), in the order written.
PARAM_NAMES = ["vref", "cs_cf", "a_beta", "vos", "thr_p", "thr_n", "vcm",
               "tau_sw_0p30", "tau_sw_0p40", "tau_sw_0p50", "tau_sw_0p55", "tau_sw_0p60",
               "tau_sw_0p70", "tau_sw_0p80", "t_samp", "slew", "tau", "k_d", "tau_d",
               "sig_samp", "sig_hold"]

# Common to every case: the nominal reference and common mode; a fast switch and a residue that
# settles completely by p2 fall (slew 1 V/ns: 0.5 ns for 0.5 V; tau 1 ns: e^-22 of the step
# left), so a case's known answers follow from the static equation alone.
BASE = {"vref": 0.5, "vcm": 0.55, "t_samp": 0.0, "slew": 1e9, "tau": 1e-9, "k_d": 0.0,
        "tau_d": 1e-9,
        **{n: 50e-12 for n in PARAM_NAMES if n.startswith("tau_sw_")}}

# Noise of the stage at the residue, about 0.45 mV rms: the sampled part 120 uV at the input
# (times the stage gain, about 2) and 380 uV in the hold phase.
NOISE = {"sig_samp": 120e-6, "sig_hold": 380e-6}
QUIET = {"sig_samp": 0.0, "sig_hold": 0.0}

# The cases: (name, parameters, noise seed). Thresholds offset by +20/-30 mV and by -25/+15 mV
# (both signs at each threshold); stage gains above and below 2 (weights of about 257.4, 251.7
# and 254.2 back-end LSB, all far enough from 256 that the uncalibrated converter misses the
# bench's reconstruction tolerance).
CASES = [
    ("gain_high", {**BASE, **NOISE, "cs_cf": 1.006, "a_beta": 2000.0, "vos": 0.003,
                   "thr_p": 0.145, "thr_n": -0.155}, 1),
    ("gain_low_quiet", {**BASE, **QUIET, "cs_cf": 0.985, "a_beta": 500.0, "vos": -0.004,
                        "thr_p": 0.100, "thr_n": -0.110}, 1),
    ("gain_low", {**BASE, **NOISE, "cs_cf": 0.994, "a_beta": 1000.0, "vos": 0.0,
                  "thr_p": 0.145, "thr_n": -0.155}, 7),
]

# Lines the case bench must print, each once, and their meaning as figures here.
CASE_FIGURES = ["weight_lsb", "weight_true_lsb", "weight_err_lsb", "recon_err_before_lsb",
                "recon_err_after_lsb", "recon_tol_lsb", "cal_periods", "periods", "failures"]
ERROR_MARKS = ("VVP ERROR", "FATAL", "ERROR:", "internal error", "Segmentation fault")

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A compile or simulation failed, or its output is missing or garbled."""


# --- parameter files ---------------------------------------------------------------------------

def write_params(path, params):
    """Write a model parameter file: every name of PARAM_NAMES, one "name value" a line."""
    missing = [n for n in PARAM_NAMES if n not in params]
    unknown = [n for n in params if n not in PARAM_NAMES]
    if missing or unknown:
        raise BenchError("parameters missing %s, unknown %s" % (missing, unknown))
    with open(path, "w") as f:
        f.write("# model parameters of a known-answer case of benches/logic.py\n")
        for n in PARAM_NAMES:
            f.write("%s %.9g\n" % (n, params[n]))
    return path


# --- parsing -----------------------------------------------------------------------------------

def _scan(text):
    """Every "name = number" line of a run's output as {name: [values]}; refuses error marks."""
    for mark in ERROR_MARKS:
        if mark in text:
            line = next(l for l in text.splitlines() if mark in l)
            raise BenchError("the simulation reported an error: %s" % line.strip())
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", line)
        if not m:
            continue
        found.setdefault(m.group(1), []).append(m.group(2))
    return found


def _number(found, name, integer=False):
    vals = found.get(name)
    if not vals:
        raise BenchError("line %s = ... missing" % name)
    if len(vals) != 1:
        raise BenchError("line %s = ... printed %d times" % (name, len(vals)))
    v = vals[0]
    if integer:
        if not re.fullmatch(r"\d+", v):
            raise BenchError("line %s = %s is not a count" % (name, v))
        return int(v)
    if not re.fullmatch(NUM, v):
        raise BenchError("line %s = %s is not a number" % (name, v))
    return float(v)


def parse_case(text):
    """The figures of one logic_tb run. The failure count must agree with its FAIL lines."""
    found = _scan(text)
    out = {}
    for name in CASE_FIGURES:
        out[name] = _number(found, name, integer=name in ("cal_periods", "periods", "failures"))
    nfail = sum(1 for l in text.splitlines() if l.startswith("FAIL "))
    if nfail != out["failures"]:
        raise BenchError("failures = %d but %d FAIL lines" % (out["failures"], nfail))
    return out


def parse_reset(text):
    """The count of unknown output bits of one logic_reset_tb run."""
    return _number(_scan(text), "reset_unknowns", integer=True)


# --- running Icarus ----------------------------------------------------------------------------

def _run(cmd, cwd, log):
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    except OSError as e:
        raise BenchError("cannot run %s: %s" % (cmd[0], e))
    with open(log, "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-5:])
        raise BenchError("%s exited with %d (log %s):\n%s" % (" ".join(cmd[:2]), p.returncode, log, tail))
    return p.stdout


def compile_top(workdir, top):
    """iverilog -g2012 of the sources with `top` as the root; returns the vvp file."""
    out = os.path.join(workdir, top + ".vvp")
    srcs = [os.path.join(ROOT, s) for s in SOURCES]
    for s in srcs:
        if not os.path.isfile(s):
            raise BenchError("source missing: %s" % s)
    _run(["iverilog", "-g2012", "-s", top, "-o", out] + srcs, workdir,
         os.path.join(workdir, top + ".compile.log"))
    return out


def run_case(workdir, vvp, name, params, seed):
    pfile = write_params(os.path.join(workdir, name + ".params"), params)
    text = _run(["vvp", "-n", vvp, "+params=" + pfile, "+seed=%d" % seed], workdir,
                os.path.join(workdir, name + ".log"))
    return parse_case(text)


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    try:
        tb = compile_top(workdir, "logic_tb")
        rtb = compile_top(workdir, "logic_reset_tb")
        failures = 0
        lines = []
        periods = None
        for name, params, seed in CASES:
            r = run_case(workdir, tb, name, params, seed)
            failures += r["failures"]
            periods = r["cal_periods"]
            lines += ["weight_err_lsb_%s = %.4f" % (name, r["weight_err_lsb"]),
                      "recon_err_before_lsb_%s = %.4f" % (name, r["recon_err_before_lsb"]),
                      "recon_err_after_lsb_%s = %.4f" % (name, r["recon_err_after_lsb"])]
        unknowns = parse_reset(_run(["vvp", "-n", rtb], workdir,
                                    os.path.join(workdir, "reset.log")))
    except BenchError as e:
        print("logic: %s" % e, file=sys.stderr)
        return 1
    for l in lines:
        print(l)
    print("cal_periods = %d" % periods)
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
