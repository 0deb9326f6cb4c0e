#!/usr/bin/env python3
"""pipeline bench: the converter's SNDR after foreground calibration, on the stage's model.

Run by signoff once per corner and mismatch sample (architecture, "Benches", pipeline; the row
sndr). Three steps in $SIGNOFF_DIR:
  1. block simulations of the stage at this corner and seed (model/params.py, through
     $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the extracted ota, bias and comp) give the model's
     parameters, written to params.txt and printed as model_NAME lines;
  2. Icarus runs benches/pipeline_tb.sv: the real-number model (model/stage_model.sv), an ideal
     behavioural 9-bit back end and the calibration and correction logic (rtl/), one
     calibration, then coherent -1 dBFS sines of M1 = 205 cycles (1.0 MHz) and M2 = 2047 cycles
     (10.0 MHz, just under fs/2) in 4096 periods each;
  3. the SNDR of each tone from the corrected codes (after calibration), and from the codes that
     the nominal weight 256 gives (before calibration).
Printed: sndr_db (the worse tone after calibration: the row), sndr_1mhz_db, sndr_nyq_db,
sndr_before_db (the worse tone before calibration), enob_bits, weight_lsb (the estimate, in
back-end LSBs) and weight_true_lsb (the model's own, 512 VREF (Cs/Cf) / (1 + 1/(A beta))).
Exits non-zero when a simulation fails or a figure is missing.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

NPTS = 4096
TONES = (205, 2047)          # cycles in NPTS periods: odd, so coherent with every sample distinct
FS = 20e6
SIM_SOURCES = ["model/stage_model.sv", "rtl/cal.sv", "rtl/correct.sv", "rtl/stage_cal.sv",
               "benches/pipeline_tb.sv"]
AIN_CODES = 0.4456 * 1024    # the tone's expected amplitude in 10-bit LSBs (0.4456 V peak)
AMP_TOLERANCE = 0.1          # relative: a tone more than 10 % off means a wrong scale or code


class BenchError(RuntimeError):
    """A simulation failed, or its output is missing or garbled."""


# --- pure measurement --------------------------------------------------------------------------

def sndr_db(x, cycles):
    """SNDR of a coherent record x holding `cycles` periods of a sine, in dB.

    No window: with coherent sampling the tone sits in bin `cycles` alone. Signal: that bin;
    noise and distortion: every other bin from 1 to N/2 (DC left out). Returns (sndr_db,
    amplitude), the amplitude in the units of x."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 64 or not np.all(np.isfinite(x)):
        raise BenchError("record too short or not finite: %d points" % n)
    if not 0 < cycles < n // 2 or math.gcd(int(cycles), n) != 1:
        raise BenchError("tone of %s cycles in %d points is not coherent" % (cycles, n))
    spec = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    p_sig = spec[cycles]
    p_rest = np.sum(spec[1:n // 2 + 1]) - p_sig
    if p_sig <= 0 or p_sig < np.max(np.delete(spec[1:], cycles - 1)):
        raise BenchError("the tone's bin %d is not the largest: wrong frequency or no signal" % cycles)
    amp = 2.0 * math.sqrt(p_sig) / n
    if p_rest <= 0:
        raise BenchError("no noise at all in the record: not a quantised converter output")
    return 10.0 * math.log10(p_sig / p_rest), amp


def enob(sndr):
    return (sndr - 1.76) / 6.02


def read_codes(path, npts=NPTS):
    """pipeline_tb's output: tone, index, dout, be_code, d1, d0, weight per line.

    Returns {tone: dict of arrays after (dout / 4), before (be + (D + 1) 256), weight}."""
    if not os.path.isfile(path):
        raise BenchError("no code file %s" % path)
    rows = []
    with open(path) as f:
        for i, line in enumerate(f, 1):
            parts = line.split()
            if len(parts) != 7 or not all(re.fullmatch(r"-?\d+", p) for p in parts):
                raise BenchError("%s line %d: not seven integers: %r" % (path, i, line.strip()))
            rows.append([int(p) for p in parts])
    if not rows:
        raise BenchError("%s is empty" % path)
    a = np.array(rows)
    out = {}
    for tone in (0, 1):
        sel = a[a[:, 0] == tone]
        if len(sel) != npts or not np.array_equal(sel[:, 1], np.arange(npts)):
            raise BenchError("tone %d: %d periods recorded, %d expected in order" % (tone, len(sel), npts))
        d1, d0 = sel[:, 4], sel[:, 5]
        if np.any((d1 == 1) & (d0 == 1)) or np.any((d1 > 1) | (d0 > 1) | (d1 < 0) | (d0 < 0)):
            raise BenchError("tone %d: an illegal code d1 d0" % tone)
        dcode = d1 - d0
        out[tone] = {"after": sel[:, 2] / 4.0,
                     "before": sel[:, 3] + (dcode + 1) * 256.0,
                     "weight": sel[:, 6] / 256.0}
    return out


def figures(codes, tones=TONES):
    """SNDR figures from read_codes' result."""
    f = {}
    after, before, amps = [], [], []
    for tone, m in enumerate(tones):
        s_a, amp = sndr_db(codes[tone]["after"], m)
        s_b, _ = sndr_db(codes[tone]["before"], m)
        if abs(amp / AIN_CODES - 1) > AMP_TOLERANCE:
            raise BenchError("tone %d: amplitude %.1f LSB, %.1f expected: wrong scale or code"
                             % (tone, amp, AIN_CODES))
        after.append(s_a)
        before.append(s_b)
        amps.append(amp)
    w = codes[0]["weight"]
    if not np.all(w == w[0]) or not np.all(codes[1]["weight"] == w[0]):
        raise BenchError("the weight changed while the tones ran")
    f["sndr_1mhz_db"], f["sndr_nyq_db"] = after
    f["sndr_db"] = min(after)
    f["sndr_before_db"] = min(before)
    f["enob_bits"] = enob(min(after))
    f["weight_lsb"] = float(w[0])
    return f


def weight_true(p):
    """The model's own weight in back-end LSBs: 512 VREF (Cs/Cf) / (1 + 1/(A beta))."""
    return 512.0 * p["vref"] * p["cs_cf"] / (1.0 + 1.0 / p["a_beta"])


# --- the run ----------------------------------------------------------------------------------

def run(cmd, folder, log, limit_lines=None):
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError("%s failed (exit %d): %s" % (cmd[0], proc.returncode,
                                                      (proc.stdout + proc.stderr)[-2000:]))
    return proc.stdout


def simulate(folder, params_file, seed, nocal=False):
    os.makedirs(folder, exist_ok=True)
    srcs = [os.path.join(ROOT, s) for s in SIM_SOURCES]
    for s in srcs:
        if not os.path.isfile(s):
            raise BenchError("missing source %s" % s)
    run(["iverilog", "-g2012", "-o", "pipeline.vvp"] + srcs, folder, "iverilog.log")
    args = ["vvp", "-n", "pipeline.vvp", "+params=%s" % params_file, "+seed=%d" % seed,
            "+npts=%d" % NPTS, "+m1=%d" % TONES[0], "+m2=%d" % TONES[1], "+out=codes.txt"]
    if nocal:
        args.append("+nocal")
    out = run(args, folder, "vvp.log")
    if "pipeline_tb: done" not in out or "FATAL" in out.upper():
        raise BenchError("pipeline_tb did not finish: %s" % out[-2000:])
    return read_codes(os.path.join(folder, "codes.txt"))


def main():
    import params as model_params  # model/params.py
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "pipeline")
    os.makedirs(folder, exist_ok=True)
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text.strip() else 1
    p = model_params.build(os.environ, folder)
    pfile = os.path.join(folder, "params.txt")
    model_params.write(pfile, p)
    for k in sorted(p):
        print("model_%s = %.6g" % (k, p[k]))
    codes = simulate(os.path.join(folder, "model"), pfile, seed)
    f = figures(codes)
    f["weight_true_lsb"] = weight_true(p)
    for k in ("sndr_db", "sndr_1mhz_db", "sndr_nyq_db", "sndr_before_db", "enob_bits",
              "weight_lsb", "weight_true_lsb"):
        print("%s = %.4f" % (k, f[k]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as exc:
        print("ERROR: pipeline: %s" % exc, file=sys.stderr)
        sys.exit(1)
