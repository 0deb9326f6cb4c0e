"""Tests of benches/pipeline.py's measurement: SNDR of a coherent record, the code file, figures."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pipeline  # noqa: E402

N = 4096


def tone(m, amp=400.0, noise=0.0, hd3=0.0, seed=1, offset=512.0):
    k = np.arange(N)
    ph = 2 * np.pi * m * k / N + 0.3
    rng = np.random.default_rng(seed)
    return offset + amp * np.sin(ph) + hd3 * amp * np.sin(3 * ph) + noise * rng.standard_normal(N)


def test_sndr_known_noise():
    # amplitude 400, noise sigma 0.4: SNR = 10 log10(400^2 / 2 / 0.16) = 56.99 dB
    s, amp = pipeline.sndr_db(tone(205, noise=0.4), 205)
    assert s == pytest.approx(56.99, abs=0.3)
    assert amp == pytest.approx(400.0, rel=1e-3)
    # twice the noise: 6 dB less
    s2, _ = pipeline.sndr_db(tone(205, noise=0.8), 205)
    assert s - s2 == pytest.approx(6.02, abs=0.4)


def test_sndr_counts_distortion_near_nyquist():
    # a third harmonic at -50 dBc folds (2047 * 3 = 6141 -> bin 2045) and counts as distortion
    s, _ = pipeline.sndr_db(tone(2047, hd3=10 ** (-50 / 20), noise=0.001), 2047)
    assert s == pytest.approx(50.0, abs=0.2)


def test_sndr_quantised_ideal_10bit():
    # an ideal 10-bit quantiser at -1 dBFS: about 6.02 * 10 + 1.76 - 1 = 60.96 dB
    x = np.floor(tone(205, amp=0.4456 * 1024, offset=512.0))
    s, _ = pipeline.sndr_db(x, 205)
    assert s == pytest.approx(60.96, abs=0.5)


def test_sndr_wrong_bin_or_not_coherent_fails():
    x = tone(205, noise=0.4)
    with pytest.raises(pipeline.BenchError):
        pipeline.sndr_db(x, 207)          # the tone is not in that bin
    with pytest.raises(pipeline.BenchError):
        pipeline.sndr_db(x, 204)          # even: not coherent with 4096 points
    with pytest.raises(pipeline.BenchError):
        pipeline.sndr_db(x[:10], 3)       # too short
    with pytest.raises(pipeline.BenchError):
        pipeline.sndr_db(np.floor(tone(205, noise=0.0) * 0 + 5), 205)  # no signal


def converter(m, gain=1.0, weight=256.0, sigma=0.0, seed=3):
    """An ideal 1.5-bit stage of stage gain 2 * gain and an ideal 9-bit back end: be and D,
    and the corrected code with the given weight (10.2 fixed point as the logic gives it)."""
    k = np.arange(N)
    vin = 0.4456 * np.sin(2 * np.pi * m * k / N + 0.3)
    rng = np.random.default_rng(seed)
    vin = vin + sigma * rng.standard_normal(N)
    d = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    vres = gain * (2 * vin - d * 0.5)
    be = np.clip(np.floor((vres + 0.5) * 512), 0, 511).astype(int)
    dout = np.clip(np.round((be + (d + 1) * weight) * 4), 0, 4095).astype(int)
    return be, d, dout


def write_codes(path, parts):
    with open(path, "w") as f:
        for tone_i, (be, d, dout, w) in enumerate(parts):
            for i in range(len(be)):
                d1, d0 = (1, 0) if d[i] == 1 else ((0, 1) if d[i] == -1 else (0, 0))
                f.write("%d %d %d %d %d %d %d\n" % (tone_i, i, dout[i], be[i], d1, d0, w))
    return str(path)


def test_figures_calibration_helps_and_worst_is_picked(tmp_path):
    g = 0.99                                   # a stage gain 1 % low: the true weight is 253.44
    parts = []
    for m in pipeline.TONES:
        be, d, dout = converter(m, gain=g, weight=256 * g, sigma=150e-6)
        parts.append((be, d, dout, int(round(256 * g * 256))))
    codes = pipeline.read_codes(write_codes(tmp_path / "c.txt", parts))
    f = pipeline.figures(codes)
    assert f["sndr_db"] > 58
    assert f["sndr_before_db"] < f["sndr_db"] - 6   # the nominal weight leaves 2.6-LSB jumps
    assert f["weight_lsb"] == pytest.approx(253.44, abs=0.01)
    # the worse tone is picked, whichever of the two it is
    for bad in (0, 1):
        parts2 = list(parts)
        be, d, dout = converter(pipeline.TONES[bad], gain=g, weight=256.0, sigma=150e-6)
        parts2[bad] = (be, d, dout, parts[bad][3])
        f2 = pipeline.figures(pipeline.read_codes(write_codes(tmp_path / ("c%d.txt" % bad), parts2)))
        worse = ("sndr_1mhz_db", "sndr_nyq_db")[bad]
        assert f2["sndr_db"] == f2[worse]
        assert f2["sndr_db"] < f["sndr_db"] - 6


def test_read_codes_refuses_garbled_missing_and_illegal(tmp_path):
    with pytest.raises(pipeline.BenchError):
        pipeline.read_codes(str(tmp_path / "none.txt"))
    p = tmp_path / "g.txt"
    p.write_text("0 0 12 x 0 0 65536\n")
    with pytest.raises(pipeline.BenchError):
        pipeline.read_codes(str(p))
    be, d, dout = converter(205)
    short = write_codes(tmp_path / "s.txt", [(be[:100], d[:100], dout[:100], 65536)] * 2)
    with pytest.raises(pipeline.BenchError):
        pipeline.read_codes(short)
    d_bad = d.copy()
    parts = [(be, d_bad, dout, 65536), (be, d, dout, 65536)]
    path = write_codes(tmp_path / "i.txt", parts)
    text = open(path).read().splitlines()
    t0 = text[0].split()
    t0[4], t0[5] = "1", "1"                    # code 11 never occurs
    text[0] = " ".join(t0)
    open(path, "w").write("\n".join(text) + "\n")
    with pytest.raises(pipeline.BenchError):
        pipeline.read_codes(path)


def test_figures_wrong_scale_fails(tmp_path):
    parts = []
    for m in pipeline.TONES:
        be, d, dout = converter(m)
        parts.append((be, d, dout // 2, 65536))     # a code at half scale: a dropped bit
    with pytest.raises(pipeline.BenchError):
        pipeline.figures(pipeline.read_codes(write_codes(tmp_path / "h.txt", parts)))


def test_weight_true():
    p = {"vref": 0.5, "cs_cf": 1.01, "a_beta": 1000.0}
    assert pipeline.weight_true(p) == pytest.approx(256 * 1.01 / 1.001)
