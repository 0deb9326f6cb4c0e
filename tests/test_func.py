"""Tests of the func bench's measurement (benches/post/func.py) on records with known answers."""

import importlib.util
import os

import numpy as np
import pytest

from conftest import rename_column

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "func_post", os.path.join(HERE, "..", "benches", "post", "func.py"))
func = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(func)

T = 50e-9
VDD = 1.2
LSB = 1.0 / 1024
INPUTS = [-0.47, 0.41, -0.31, 0.26, -0.133, 0.117, -0.05, 0.47,
          -0.39, 0.133, -0.117, 0.01, -0.22, 0.33, 0.06, 0.19]
FORCED = [(0.12, (1, 0)), (0.13, (0, 0)), (-0.12, (0, 1)), (-0.13, (0, 0))]


def decide(vin):
    return (1, 0) if vin > 0.125 else ((0, 1) if vin < -0.125 else (0, 0))


def make_record(folder, errors=None, forced_errors=None, ignore_cal=False,
                power_w=1.6e-3, n_forced=4, vref=0.499):
    """Write func_sig.txt and func_pwr.txt of an ideal stage plus the given residue errors (V).

    The reference pins sit 1 mV below the nominal 0.5 V, as a source resistance leaves them:
    reading the nominal value instead of the pins would show 0.26 LSB at D = +-1."""
    errors = errors or {}
    forced_errors = forced_errors or {}
    seq = [(0.0, None)] * 2 + [(v, None) for v in INPUTS] + FORCED[:n_forced]
    n = len(seq)
    t = np.arange(0, n * T + 1e-12, 0.1e-9)
    cols = {name: np.zeros_like(t) for name in func.SIG_COLUMNS}
    cols["v(vdd)"][:] = VDD
    cols["v(vrefp)"][:] = 0.55 + vref / 2
    cols["v(vrefn)"][:] = 0.55 - vref / 2
    for k, (vin, cal) in enumerate(seq):
        t0 = k * T
        # the input steps 1 ns before the period starts
        sel_in = (t >= t0 - 1e-9) & (t < t0 + T - 1e-9)
        if k == 0:
            sel_in = t < T - 1e-9
        cols["v(vinp)"][sel_in] = 0.55 + vin / 2
        cols["v(vinn)"][sel_in] = 0.55 - vin / 2
        code = cal if cal is not None and not ignore_cal else decide(vin)
        d = code[0] - code[1]
        err = forced_errors.get(k - 18, 0.0) if cal is not None else errors.get(k - 2, 0.0)
        vres = 2 * vin - d * vref + err
        p2 = (t >= t0 + 25e-9) & (t < t0 + 48e-9)
        after = (t >= t0 + 48e-9) & (t < t0 + 51e-9)
        cols["v(voutp)"][p2] = 0.55 + vres / 2
        cols["v(voutn)"][p2] = 0.55 - vres / 2
        # a wrong value after p2 falls: a read at the wrong edge sees it
        cols["v(voutp)"][after] = 0.55 + 0.2
        cols["v(voutn)"][after] = 0.55 - 0.2
        valid = (t >= t0 + 24e-9) & (t < t0 + 51e-9)
        cols["v(d1)"][valid] = VDD * code[0]
        cols["v(d0)"][valid] = VDD * code[1]
        if cal is not None:
            span = (t >= t0 - 1e-9) & (t < t0 + T - 1e-9)
            cols["v(cal_en)"][span] = VDD
            cols["v(cal_d1)"][span] = VDD * cal[0]
            cols["v(cal_d0)"][span] = VDD * cal[1]
    with open(os.path.join(folder, "func_sig.txt"), "w") as f:
        f.write(" ".join(["time"] + func.SIG_COLUMNS) + "\n")
        np.savetxt(f, np.column_stack([t] + [cols[c] for c in func.SIG_COLUMNS]), fmt="%.9e")
    # power: constant inside periods 2-5; a large burst in period 10 must not count
    p_vdd = np.full_like(t, power_w - 0.1e-3)
    p_ref = np.full_like(t, 0.1e-3)
    p_vdd[(t > 10 * T) & (t < 11 * T)] = 50e-3
    with open(os.path.join(folder, "func_pwr.txt"), "w") as f:
        f.write("time p_vdd p_vrefp\n")
        np.savetxt(f, np.column_stack([t, p_vdd, p_ref]), fmt="%.9e")


def figures(folder):
    sig = func.load_table(os.path.join(folder, "func_sig.txt"), ["time"] + func.SIG_COLUMNS)
    pwr = func.load_table(os.path.join(folder, "func_pwr.txt"), ["time"])
    return func.analyse(sig, pwr)


def test_reconstruct_known_values():
    # D = +1: vres = 2 vin - VREF rebuilds vin exactly; a swapped D is off by VREF
    assert func.reconstruct(0.3, +1, 0.1, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert func.reconstruct(-0.3, -1, -0.1, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert func.reconstruct(0.3, -1, 0.1, 0.5) == pytest.approx(-0.5, abs=1e-12)
    # a residue beyond VREF is clipped before rebuilding
    assert func.reconstruct(0.3, 0, 0.7, 0.5) == pytest.approx(-0.05, abs=1e-12)
    assert func.reconstruct(-0.3, 0, -0.7, 0.5) == pytest.approx(0.05, abs=1e-12)


def test_ideal_stage_reads_zero(tmp_path):
    make_record(tmp_path)
    fig = figures(tmp_path)
    assert fig["recon_err_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert fig["recon_err_forced_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert fig["illegal_codes"] == 0
    ds = [r["d"] for r in fig["rows"] if not r["forced"]]
    assert ds == [-1, 1, -1, 1, -1, 0, 0, 1, -1, 1, 0, 0, -1, 1, 0, 1]


@pytest.mark.parametrize("order", [(0.6, -0.9), (-0.9, 0.6)])
def test_worst_error_both_orders(tmp_path, order):
    # residue error e rebuilds as e / 2: 1.2 and 1.8 LSB of residue give 0.6 and 0.9 LSB
    make_record(tmp_path, errors={3: 2 * order[0] * LSB, 9: 2 * order[1] * LSB})
    fig = figures(tmp_path)
    assert fig["recon_err_lsb"] == pytest.approx(0.9, abs=2e-3)


def test_forced_error_and_code(tmp_path):
    make_record(tmp_path, forced_errors={1: 2 * 0.3 * LSB, 2: -2 * 0.7 * LSB})
    fig = figures(tmp_path)
    assert fig["recon_err_forced_lsb"] == pytest.approx(0.7, abs=2e-3)
    assert fig["recon_err_lsb"] == pytest.approx(0.0, abs=1e-3)
    forced = [r for r in fig["rows"] if r["forced"]]
    assert [r["d"] for r in forced] == [1, 0, -1, 0]


def test_forced_code_not_taken_fails(tmp_path):
    make_record(tmp_path, ignore_cal=True)
    with pytest.raises(func.FuncError):
        figures(tmp_path)


def test_power_window(tmp_path):
    make_record(tmp_path, power_w=1.6e-3)
    fig = figures(tmp_path)
    assert fig["power_mw"] == pytest.approx(1.6, rel=1e-6)


def test_missing_period_fails(tmp_path):
    make_record(tmp_path, n_forced=3)
    with pytest.raises(func.FuncError):
        figures(tmp_path)


def test_missing_file_fails(tmp_path):
    make_record(tmp_path)
    os.remove(tmp_path / "func_pwr.txt")
    with pytest.raises(func.FuncError):
        func.main(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    make_record(tmp_path)
    with open(tmp_path / "func_sig.txt") as f:
        lines = f.readlines()
    lines[100] = "1.0e-9 nan garbage\n"
    with open(tmp_path / "func_sig.txt", "w") as f:
        f.writelines(lines)
    with pytest.raises(func.FuncError):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    make_record(tmp_path)
    rename_column(tmp_path / "func_sig.txt", "v(d0)", "v(dx)")
    with pytest.raises(func.FuncError):
        figures(tmp_path)


def test_reference_off_plan_fails(tmp_path):
    make_record(tmp_path, vref=0.45)
    with pytest.raises(func.FuncError):
        figures(tmp_path)
