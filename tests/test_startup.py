import numpy as np
import pytest

import startup
from conftest import clock

VIN = 0.3


def start_waves(settle_at, t_end=1.2e-6, bad_after=None):
    """vres reaches 2 vin - VREF at settle_at and may leave the band again after bad_after."""
    t = np.linspace(0, t_end, 60001)
    ideal = 2 * VIN - 0.5
    vres = np.where(t >= settle_at, ideal, ideal + 0.05)
    if bad_after is not None:
        vres = np.where(t >= bad_after, ideal + 0.01, vres)
    one = np.ones_like(t)
    return {"time": t, "vres": vres, "vin": VIN * one, "vrefp": 0.8 * one,
            "vrefn": 0.3 * one, "p2": clock(t, 25e-9, 23e-9), "d1": 1.2 * one, "d0": 0 * one}


def test_known_settle_time():
    ts = startup.settle_time(start_waves(0.31e-6))
    assert ts == pytest.approx(0.345e-6, abs=0.2e-9)     # the first p2 + 20 ns after 0.31 us


@pytest.mark.parametrize("t_end", [0.55e-6, 1.2e-6])
def test_the_deck_window_reads_the_same_time(t_end):
    ts = startup.settle_time(start_waves(0.31e-6, t_end=t_end))
    assert ts == pytest.approx(0.345e-6, abs=0.2e-9)


@pytest.mark.parametrize("settle_at,expect", [(0.39e-6, 0.395e-6), (0.41e-6, None)])
def test_min_run_at_the_window_end(settle_at, expect):
    # the deck's 0.55 us window samples at 0.395, 0.445, 0.495 and 0.545 us: four in the band
    # read, three do not
    ts = startup.settle_time(start_waves(settle_at, t_end=0.55e-6))
    if expect is None:
        assert ts is None
    else:
        assert ts == pytest.approx(expect, abs=0.2e-9)


def test_never_settles_reads_none():
    assert startup.settle_time(start_waves(2e-6)) is None


def test_leaving_the_band_again_counts():
    assert startup.settle_time(start_waves(0.1e-6, bad_after=0.5e-6)) is None


def test_wrong_decision_is_out_of_band():
    w = start_waves(0.0)
    w["d1"] = 0 * w["d1"]                                # D = 0: ideal would be 0.6 V
    assert startup.settle_time(w) is None


@pytest.mark.parametrize("times", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_worst_start_either_order(tmp_path, monkeypatch, capsys, times):
    from conftest import write_wave
    for name, ts in zip(("a", "b"), times):
        write_wave(tmp_path / f"startup_{name}.txt", start_waves(ts))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main(["a", "b"])
    out = capsys.readouterr().out
    assert "settle_us = 0.645" in out


def test_missing_start_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        startup.main(["powerup"])


def test_no_start_named_fails():
    with pytest.raises(Exception):
        startup.main([])
