import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402


def table(offsets, shares):
    return {"offsets": np.array(offsets), "shares": np.array(shares)}


def test_balance_of_a_known_line():
    # net charge 1.3 Iup (offset - 40 ps)
    offsets = np.arange(-90e-12, 160e-12, 13e-12)
    balance, slope = loop.charge_balance(table(offsets, 1.3 * (offsets - 40e-12)))
    assert balance == pytest.approx(40e-12, abs=1e-16)
    assert slope == pytest.approx(1.3)


def test_balance_takes_the_crossing_not_the_smallest_share():
    balance, _ = loop.charge_balance(table([-50e-12, 0.0, 50e-12, 100e-12], [-4e-12, -1e-13, 2e-12, 8e-12]))
    assert 0 < balance < 50e-12
    balance, _ = loop.charge_balance(table([-50e-12, 0.0, 50e-12, 100e-12], [-4e-12, 1e-13, 2e-12, 8e-12]))
    assert -50e-12 < balance < 0


def test_balance_without_a_sign_change_fails():
    with pytest.raises(RuntimeError):
        loop.charge_balance(table([-50e-12, 0.0, 50e-12], [1e-12, 2e-12, 3e-12]))
    with pytest.raises(RuntimeError):
        loop.charge_balance(table([-50e-12, 0.0, 50e-12], [-3e-12, -2e-12, -1e-12]))


def test_settle_frequency_is_the_deck_quadratic():
    fit = {"f0": 5.875e9, "k1": 5.2e8, "k2": -2.5e7, "vfit": 0.57}
    vtune = np.array([0.42, 0.57, 0.72])
    expected = 5.875e9 + 5.2e8 * (vtune - 0.57) - 2.5e7 * (vtune - 0.57) ** 2
    assert np.allclose(loop.settle_frequency(fit, vtune), expected, rtol=0, atol=1e-3)


def _charge_deck(settled=10, sweep=5, held=-200e-12):
    offsets = [held] * (settled + 1) + [held - 38e-12 + 26e-12 * k for k in range(sweep)]
    shares = [0.0] + [1e-12 * (settled - k) for k in range(1, settled)] + [-150e-12]
    shares += [0.8 * (offset - 40e-12) for offset in offsets[settled + 1:]]
    return np.array(offsets), np.array(shares)


def test_charge_tables_split_the_enable_from_the_settled_pump():
    offsets, shares = _charge_deck()
    tables = loop.charge_tables(offsets, shares, 17, 250e-6)
    # nine enable pulses, each against cycle 10 at the held offset
    assert tables["enable"].size == 9
    assert tables["enable"][0] == pytest.approx(9e-12 + 150e-12)
    assert tables["enable"][-1] == pytest.approx(1e-12 + 150e-12)
    assert tables["enable_offset"] == pytest.approx(-200e-12)
    # the table starts at cycle 10 and rises in offset
    assert tables["offsets"][0] == pytest.approx(-238e-12)
    assert tables["shares"][tables["offsets"] == -200e-12][0] == pytest.approx(-150e-12)
    assert np.all(np.diff(tables["offsets"]) > 0)
    assert tables["code"] == 17 and tables["iup"] == 250e-6


def test_charge_tables_fail_on_a_short_garbled_or_moving_deck():
    offsets, shares = _charge_deck()
    with pytest.raises(RuntimeError):
        loop.charge_tables(offsets[:12], shares[:12], 17, 250e-6)
    broken = shares.copy()
    broken[11] = np.nan
    with pytest.raises(RuntimeError):
        loop.charge_tables(offsets, broken, 17, 250e-6)
    moved = offsets.copy()
    moved[5] += 5e-12
    with pytest.raises(RuntimeError):
        loop.charge_tables(moved, shares, 17, 250e-6)
    with pytest.raises(RuntimeError):
        loop.charge_tables(offsets[:-1], shares, 17, 250e-6)


def test_controller_code_from_the_settling_oscillator():
    # 300 MHz/V at vdd/2 and no curvature: 0.28 V of test drive is 84 MHz, 78 counts of 7/29 over 3.84 us
    fit = {"f0": 5.8e9, "k1": 3e8, "k2": 0.0, "vfit": 0.6}
    presets = {"vpreset": [0.6, 0.4, 0.8], "itest": 40e-6}
    network = {"leak": 0.0, "r2": 7000.0}
    result = loop.controller_code(fit, presets, network, 1847)
    assert result["delta"] in (78, 79)
    assert result["code"] == round(1847 / result["delta"])
    assert result["f_driven"] - result["f_held"] == pytest.approx(84e6)
    # twice the oscillator gain halves the code
    steep = loop.controller_code(dict(fit, k1=6e8), presets, network, 1847)
    assert 1.9 < result["code"] / steep["code"] < 2.1
    with pytest.raises(ValueError):
        loop.controller_code(dict(fit, k1=-3e8), presets, network, 1847)


def test_the_settling_oscillator_is_fitted_on_the_band_given(tmp_path, monkeypatch):
    env = loop.spice.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.2)
    bench = loop.Bench(env)
    runs = []

    def fit_point(band, vtune, code):
        runs.append((band, round(vtune, 3)))
        return 5.86e9 + (2 - band) * 150e6 + 400e6 * (vtune - 0.6), 0.5e-12

    monkeypatch.setattr(bench, "fit_point", fit_point)
    fit = bench.fit_oscillator(24, band=2)
    assert runs == [(2, 0.6), (2, 0.45), (2, 0.75)]
    assert fit["band"] == 2 and fit["spacing"] is None
    assert fit["vlock"] == pytest.approx(0.45)
    assert fit["kv"] == pytest.approx(400e6)
    # without a band it searches from bands 4 and 3 at vdd/2, as the power bench asks
    runs.clear()
    assert bench.fit_oscillator(24)["band"] == 2
    assert runs[:2] == [(4, 0.6), (3, 0.6)]
