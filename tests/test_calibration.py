import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hushspur import calibration, fits, spice, trim  # noqa: E402

VDD = 1.2
# gate feeds sitting 50 and 30 mV above their bias while the tank swings, so the varactors see 40 mV less
HIGH_SHIFT, LOW_SHIFT = 0.05, 0.03
LEVELS_LOG = """Circuit: trim levels
trim_mid 6.000000e-01
trim_held 4.000000e-01
trim_driven 6.800000e-01
trim_c2 4.010000e-01
"trim_itest 4.000000e-05"
trim_r2 7.000000e+03
"""


def oscillator(band, vtune):
    """Bands 150 MHz apart, 400 MHz/V, band 2 on 5.86 GHz at 0.6 V."""
    return 5.86e9 + (2 - band) * 150e6 + 400e6 * (vtune - 0.6)


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Environment(header, netlist, tmp_path, "tt", VDD)


def fake_run(frequency=oscillator, amplitude=None, decks=None):
    """Writes what the calibration decks would: the levels' log, or a ramp's waveform."""

    def run(path, log_path):
        text = path.read_text()
        if decks is not None:
            decks.append(path.stem)
        if path.stem == "trim_levels":
            return LEVELS_LOG
        band = sum(1 << bit for bit in range(3) if f"xdband{bit} vddb band{bit}" in text)
        ramp = [float(word) for word in re.search(r"vtune tune 0 pwl\(([^)]*)\)", text)[1].split()]
        t_stop = float(re.search(r"tran 1p (\S+)", text)[1])
        t = np.arange(0.0, t_stop, 1e-12)
        tune = np.interp(t, ramp[0::2], ramp[1::2])
        started = t > 0.2e-9
        high = 1.2 + HIGH_SHIFT * started
        low = 0.84 + LOW_SHIFT * started
        f = np.array([frequency(band, v) for v in tune - 0.5 * (HIGH_SHIFT + LOW_SHIFT)])
        phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
        swing = amplitude(t) if amplitude else 0.35 * np.ones_like(t)
        out = swing * np.sin(phase)
        data = np.column_stack([t, 0.6 + out, 0.6 - out, tune, high, high, low, low])
        np.savetxt(path.parent / f"{path.stem}.txt", data, fmt="%.12e")
        return "done\n"

    return run


def test_code_nets_and_the_prescaler_state():
    assert calibration.code_nets(38) == "high low low high high low"
    with pytest.raises(ValueError):
        calibration.code_nets(64)
    assert calibration.presc_ic().count("{vdd-0.45}") == 6


def test_a_ramp_gives_each_cycles_frequency_at_the_varactors_own_voltage(tmp_path):
    env = environment(tmp_path)
    cycles = calibration.ramp(env, 2, 0.7, 0.5, 3, "ramp", "test ramp", run=fake_run())
    assert cycles["swing"] == pytest.approx(0.7, abs=2e-3)
    assert cycles["effective"].min() < 0.48 and cycles["effective"].max() > 0.64
    at, _ = fits.oscillator_table(cycles["effective"], cycles["frequency"], [0.5, 0.6], degree=1)
    assert at == pytest.approx([oscillator(2, 0.5), oscillator(2, 0.6)], abs=0.2e6)
    # the gate feeds' shift is what moves the frequency: read against the applied tuning it would be 16 MHz off
    assert abs(at[1] - oscillator(2, 0.6 + 0.04)) > 10e6


def test_a_ramp_fails_on_a_swing_still_growing_or_dying(tmp_path):
    env = environment(tmp_path)
    growing = fake_run(amplitude=lambda t: 0.1 + 0.25 * np.clip(t / 3e-9, 0, 1))
    with pytest.raises(fits.FitError, match="not settled"):
        calibration.ramp(env, 2, 0.7, 0.5, 3, "ramp", "test ramp", run=growing)
    dying = fake_run(amplitude=lambda t: np.where(t < 4e-9, 0.35, 0.01))
    with pytest.raises(fits.FitError, match="stops"):
        calibration.ramp(env, 2, 0.7, 0.5, 3, "ramp", "test ramp", run=dying)


def test_trim_levels_are_read_from_the_operating_points(tmp_path):
    env = environment(tmp_path)
    levels = calibration.trim_levels(env, run=lambda path, log: LEVELS_LOG)
    assert levels == {"mid": 0.6, "held": 0.4, "driven": 0.68, "c2": 0.401, "itest": 40e-6, "r2": 7000.0}
    deck = (tmp_path / "trim_levels.spice").read_text()
    # the pump is disabled, its UP source on at the test code through up_test, the C2 node held alone
    assert "xcp low low low up_test icp cpout vdd 0 cp" in deck
    assert calibration.code_nets(trim.TEST_CODE) in deck
    assert deck.index("alter vsel1src dc = 1.2") < deck.index("alter vtestsrc dc = 1.2")
    for broken in (LEVELS_LOG.replace("trim_r2 7.000000e+03", ""),
                   LEVELS_LOG.replace("4.000000e-05", "garbled"),
                   LEVELS_LOG.replace("trim_driven 6.800000e-01", "trim_driven 3.000000e-01")):
        with pytest.raises(fits.FitError):
            calibration.trim_levels(env, run=lambda path, log, text=broken: text)


def test_the_controllers_trim_on_the_shared_decks(tmp_path):
    env = environment(tmp_path)
    decks = []
    result = calibration.controller_trim(env, 29, 3530, run=fake_run(decks=decks))
    # band 2 lies 60 MHz above 5.8 GHz at the vdd/2 preset and band 3 90 MHz below
    assert result["band"] == 2
    assert decks == ["trim_levels", "trim_search_band4", "trim_search_band2", "trim_search_band3",
                     "trim_held_band2", "trim_driven_band2", "trim_lock_band2"]
    assert result["searched"][3] == pytest.approx(oscillator(3, 0.6), abs=0.2e6)
    assert (result["held_v"], result["driven_v"]) == (0.4, 0.68)
    assert result["f_held"] == pytest.approx(oscillator(2, 0.4), abs=0.3e6)
    assert result["f_driven"] == pytest.approx(oscillator(2, 0.68), abs=0.3e6)
    assert (result["code"], result["delta"]) == trim.trim(result["f_held"], result["f_driven"], 29, 3530)
    # 112 MHz of drive is about 103.8 counts, so code 34
    assert result["code"] in (33, 34, 35)
    assert result["vlock"] == pytest.approx(0.45, abs=1e-3)
    assert result["kv"] == pytest.approx(400e6, rel=0.01)


def test_the_trim_fails_or_clamps_as_the_controller_does(tmp_path):
    env = environment(tmp_path)
    # 8 MHz/V gives a count difference of about 2, a code far above 63
    flat = fake_run(frequency=lambda band, vtune: 5.86e9 + (2 - band) * 150e6 + 8e6 * (vtune - 0.6))
    with pytest.raises(ValueError, match="above 63"):
        calibration.controller_trim(env, 29, 3530, run=flat)
    # clamped, the code stays at 63, but a band that never reaches 5.8 GHz gives no lock point
    with pytest.raises(fits.FitError, match="does not reach"):
        calibration.controller_trim(env, 29, 3530, clamp=True, run=flat)
    # at 150 MHz/V band 2 reaches 5.8 GHz at 0.4 V, and the clamped code is the sequencer's limit
    slow = fake_run(frequency=lambda band, vtune: 5.83e9 + (2 - band) * 150e6 + 150e6 * (vtune - 0.6))
    result = calibration.controller_trim(env, 29, 3530, clamp=True, run=slow)
    assert result["code"] == 63 and round(3530 / result["delta"]) > 63
    assert result["vlock"] == pytest.approx(0.4, abs=1e-3)


def test_lock_point_on_a_rising_table():
    volts = np.linspace(0.25, 0.95, 15)
    vlock, kv = calibration.lock_point(volts, 5.8e9 + 400e6 * (volts - 0.5), 5.8e9)
    assert (vlock, kv) == (pytest.approx(0.5), pytest.approx(400e6))
    with pytest.raises(fits.FitError):
        calibration.lock_point(volts, 6.0e9 + 400e6 * (volts - 0.5), 5.8e9)
    with pytest.raises(fits.FitError):
        calibration.lock_point(volts, 5.8e9 - 400e6 * (volts - 0.5), 5.8e9)
