"""sampler bench: SINAD of the held samples of a coherent sine near fs/2, and the switch's R_on.

Usage: python3 benches/post/sampler.py CYCLES SAMPLES WARMUP
  CYCLES sine periods in SAMPLES clock periods (coherent: the two share no factor), after WARMUP
  clock periods that are not used.

Reads what benches/sampler.sp wrote in the run folder ($SIGNOFF_DIR, else the current folder):
  sampler_sig.txt  time, v(vdd), v(vinp_s), v(vinn_s), v(xstage.p1ed),
                   v(xstage.sp), v(xstage.sn), v(xstage.xmdac.bsp), v(xstage.xmdac.bfp),
                   v(xstage.xmdac.bsn), v(xstage.xmdac.bfn)
  sampler_ron.txt  time and pairs v(tinNNN), v(toutNNN): a copy of the switch at a DC input of
                   NNN/100 V, with 1 kohm from its output to 0.1 V below the input

Held value: at the instant p1ed (the summing-node reset's gate) falls through VDD/2 in each
period, the mean voltage across Cs and Cf of the vinp side less that of the vinn side,
  held = ((bsp + bfp)/2 - sp) - ((bsn + bfn)/2 - sn),
the charge that the reset freezes (Cs = Cf), referred to the input as a voltage. The source's
own samples, v(vinp_s) - v(vinn_s) at the same instants, are the ideal ones.

Fit: amplitude, phase and offset of a sine at the known frequency CYCLES / (SAMPLES T), least
squares over the held values, so a constant delay or gain costs nothing. SINAD is the fitted
signal power over the mean square of what the fit leaves; each harmonic's level is read from the
DFT of that remainder at the bin the harmonic folds to. Gain and delay are the held sine's
against the source's; a gain outside 0.9-1.1 or a delay beyond 2 ns means a wrong sign, scale or
edge, and fails.

R_on: in the probes' one p1 pulse (1-23 ns), at 20 ns, R_on = (vin - vout) / I with
I = (vout - (vin - 0.1 V)) / 1 kohm; tau = R_on Cs, Cs = 0.8 pF (circuits/mdac.spice), the
capacitor one switch drives.

Prints sampler_sinad_db, sampler_gain, sampler_delay_ps, sampler_hdN_dbc (N = 2..5),
r_on_ohm_0pNN and tau_ps_0pNN, and a table line per sample.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

T = 50e-9                 # clock period
AIN_PLANNED = 0.445       # source amplitude, V peak differential (-1 dBFS of 1.0 V p-p)
AIN_TOLERANCE = 0.02      # relative: a source more than 2 % off the plan is a wrong deck
GAIN_RANGE = (0.9, 1.1)   # held amplitude over the source's
DELAY_MAX = 2e-9          # held phase against the source's, as a delay
EDGE_SPREAD_MAX = 20e-12  # the sampling edge's place in the period may wander this much
R_LOAD = 1e3              # R_on probes: resistor from the output
V_LOAD = 0.1              # ... to this far below the input
I_MIN = 20e-6             # less current than this through a probe: the switch is not on
C_SAMPLE = 0.8e-12        # Cs in circuits/mdac.spice, the capacitor one input switch drives
T_RON = 20e-9             # R_on read here, in the probes' one p1 pulse (1-23 ns)
HARMONICS = (2, 3, 4, 5)

SIG_COLUMNS = ["v(vdd)", "v(vinp_s)", "v(vinn_s)", "v(xstage.p1ed)", "v(xstage.sp)",
               "v(xstage.sn)", "v(xstage.xmdac.bsp)", "v(xstage.xmdac.bfp)",
               "v(xstage.xmdac.bsn)", "v(xstage.xmdac.bfn)"]


class SamplerError(wave.WaveError):
    """The run's output is missing, garbled or not the planned measurement."""


def sampling_instants(t, p1ed, vdd, warmup, samples):
    """The falling edges of p1ed through VDD/2, one in each period after the warm-up."""
    edges = [e for e in wave.edges(t, p1ed, vdd / 2.0, rising=False) if e >= warmup * T]
    if len(edges) != samples:
        raise SamplerError(f"{len(edges)} falling p1e edges after the warm-up, planned {samples}")
    edges = np.array(edges)
    periods = np.floor(edges / T).astype(int)
    if not np.array_equal(periods, np.arange(warmup, warmup + samples)):
        raise SamplerError("p1e edges are not one a period after the warm-up")
    phase = edges - periods * T
    if np.ptp(phase) > EDGE_SPREAD_MAX:
        raise SamplerError(f"p1e falls at {1e9 * phase.min():.3f}-{1e9 * phase.max():.3f} ns "
                           "of the period: not one clock")
    return edges


def held_values(sig, instants):
    """Held differential value and the source's differential value at each instant."""
    t = sig["time"]

    def at(name):
        return np.array([wave.at(t, sig[name], x) for x in instants])

    side_p = (at("v(xstage.xmdac.bsp)") + at("v(xstage.xmdac.bfp)")) / 2 - at("v(xstage.sp)")
    side_n = (at("v(xstage.xmdac.bsn)") + at("v(xstage.xmdac.bfn)")) / 2 - at("v(xstage.sn)")
    ideal = at("v(vinp_s)") - at("v(vinn_s)")
    return side_p - side_n, ideal


def sine_fit(times, x, freq):
    """Least-squares a cos(wt) + b sin(wt) + c at the known frequency: (phasor, offset, fit)."""
    w = 2 * math.pi * freq
    basis = np.column_stack([np.cos(w * times), np.sin(w * times), np.ones_like(times)])
    (a, b, c), *_ = np.linalg.lstsq(basis, x, rcond=None)
    # a cos + b sin = Re{(a - j b) e^{jwt}}
    return complex(a, -b), float(c), basis @ np.array([a, b, c])


def harmonic_bin(h, cycles, samples):
    """The DFT bin (0..samples/2) that harmonic h of a sine at bin `cycles` folds to."""
    m = (h * cycles) % samples
    return min(m, samples - m)


def analyse(times, held, ideal, cycles, samples):
    """SINAD, harmonics, gain and delay of the held values against the source's."""
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise SamplerError(f"{cycles} cycles in {samples} samples is not coherent")
    if len(held) != samples or len(ideal) != samples:
        raise SamplerError(f"{len(held)} held values, planned {samples}")
    freq = cycles / (samples * T)
    h_ph, _, h_fit = sine_fit(times, held, freq)
    i_ph, _, _ = sine_fit(times, ideal, freq)
    a_held, a_ideal = abs(h_ph), abs(i_ph)
    if abs(a_ideal / AIN_PLANNED - 1) > AIN_TOLERANCE:
        raise SamplerError(f"source amplitude {a_ideal:.4f} V, planned {AIN_PLANNED} V")
    ratio = h_ph / i_ph
    gain = abs(ratio)
    delay = -math.atan2(ratio.imag, ratio.real) / (2 * math.pi * freq)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1] or abs(delay) > DELAY_MAX:
        raise SamplerError(f"held sine is {gain:.3f} times the source's, {1e9 * delay:.3f} ns "
                           "late: a wrong sign, scale or sampling edge")
    rest = held - h_fit
    nad = float(np.mean(rest ** 2))
    signal = a_held ** 2 / 2
    sinad = 10 * math.log10(signal / max(nad, signal * 1e-30))
    spec = np.fft.fft(rest) / samples
    hd = {}
    for h in HARMONICS:
        m = harmonic_bin(h, cycles, samples)
        if m in (0, cycles):
            continue        # folds onto the offset or the signal, which the fit takes
        amp = abs(spec[m]) * (1 if 2 * m == samples else 2)
        hd[h] = 20 * math.log10(max(amp, a_held * 1e-15) / a_held)
    return {"sinad_db": sinad, "gain": gain, "delay_s": delay, "amp": a_held, "hd": hd,
            "rest": rest}


def ron_table(ron):
    """R_on (ohm) by input level (V) from the probe copies, read in their p1 pulse."""
    t = ron["time"]
    t_read = T_RON
    levels = {}
    for name in ron:
        m = re.fullmatch(r"v\(tin(\d{3})\)", name)
        if not m:
            continue
        out = f"v(tout{m.group(1)})"
        wave.need(ron, out)
        vin = wave.at(t, ron[name], t_read)
        vout = wave.at(t, ron[out], t_read)
        current = (vout - (vin - V_LOAD)) / R_LOAD
        if current < I_MIN:
            raise SamplerError(f"probe at {vin:.2f} V carries {1e6 * current:.1f} uA: "
                               "the switch is not on")
        levels[int(m.group(1)) / 100] = (vin - vout) / current
    if not levels:
        raise SamplerError("no R_on probes in the file")
    return dict(sorted(levels.items()))


def level_name(v):
    return f"{v:.2f}".replace(".", "p")


def report(fig, times, held, ideal, ron):
    lines = ["sampler: k   t_ns    held_mV   source_mV   rest_uV"]
    for k, (tk, h, i, r) in enumerate(zip(times, held, ideal, fig["rest"])):
        lines.append(f"sampler: {k:2d} {1e9 * tk:8.3f} {1e3 * h:9.3f} {1e3 * i:10.3f} "
                     f"{1e6 * r:9.2f}")
    lines.append(f"sampler_sinad_db = {fig['sinad_db']:.2f}")
    lines.append(f"sampler_amp_v = {fig['amp']:.5f}")
    lines.append(f"sampler_gain = {fig['gain']:.5f}")
    lines.append(f"sampler_delay_ps = {1e12 * fig['delay_s']:.1f}")
    for h, level in fig["hd"].items():
        lines.append(f"sampler_hd{h}_dbc = {level:.2f}")
    for v, r in ron.items():
        lines.append(f"r_on_ohm_{level_name(v)} = {r:.2f}")
    for v, r in ron.items():
        lines.append(f"tau_ps_{level_name(v)} = {1e12 * r * C_SAMPLE:.2f}")
    return "\n".join(lines)


def main(argv, folder=None):
    if len(argv) != 3:
        raise SamplerError("usage: sampler.py CYCLES SAMPLES WARMUP")
    try:
        cycles, samples, warmup = (int(a) for a in argv)
    except ValueError:
        raise SamplerError(f"not integers: {argv}") from None
    folder = folder or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    sig = wave.read(os.path.join(folder, "sampler_sig.txt"))
    wave.need(sig, *SIG_COLUMNS)
    ron = wave.read(os.path.join(folder, "sampler_ron.txt"))
    vdd = float(np.median(sig["v(vdd)"]))
    times = sampling_instants(sig["time"], sig["v(xstage.p1ed)"], vdd, warmup, samples)
    held, ideal = held_values(sig, times)
    fig = analyse(times, held, ideal, cycles, samples)
    print(report(fig, times, held, ideal, ron_table(ron)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except wave.WaveError as e:
        print(f"sampler: error: {e}", file=sys.stderr)
        sys.exit(1)
