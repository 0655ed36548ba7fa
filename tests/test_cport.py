import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cport  # noqa: E402

F_OSC = 5.8e9
TONES = (20e6, 60e6)
T0, T1 = 3e-9, 53e-9


def port_run(sign, c_port, g_port, drift=2e-6, ripple=200e-6, amplitude=10e-3, vtune=0.6, step=3.4e-12):
    """One run of a port of known C and G: tones on the line, a settling drift and an RF ripple."""
    rng = np.random.default_rng(7 if sign > 0 else 11)
    t = np.cumsum(rng.uniform(0.6, 1.4, int(55e-9 / step)) * step)
    v = np.full_like(t, vtune)
    i = drift * np.exp(-t / 15e-9)
    for f in TONES:
        w = 2 * math.pi * f
        v += sign * amplitude * np.sin(w * t)
        i += sign * amplitude * (g_port * np.sin(w * t) + w * c_port * np.cos(w * t))
    # the oscillator swings a little in frequency with the tone, so the ripple drifts in phase
    phase = 2 * math.pi * F_OSC * t + 0.2 * sign * np.sin(2 * math.pi * TONES[0] * t)
    vd = 0.8 * np.sin(phase)
    i += ripple * np.sin(2 * phase)
    return t, v, i, vd


def test_capacitor_and_conductance_recovered():
    runs = [port_run(1, 0.5e-12, 5e-6), port_run(-1, 0.5e-12, 5e-6)]
    y = cport.admittance(runs, TONES, T0, T1)
    c = y.imag / (2 * math.pi * np.array(TONES))
    assert c == pytest.approx([0.5e-12, 0.5e-12], rel=0.01)
    # the ripple leaves about 1 uS of error in G, against 63 uS of capacitive admittance at 20 MHz
    assert y.real == pytest.approx([5e-6, 5e-6], abs=1.5e-6)


def test_unequal_capacitors_keep_their_order():
    for small, large in ((0.35e-12, 0.7e-12), (0.7e-12, 0.35e-12)):
        found = []
        for c_port in (small, large):
            runs = [port_run(1, c_port, 0.0), port_run(-1, c_port, 0.0)]
            found.append(cport.admittance(runs, TONES, T0, T1)[0].imag / (2 * math.pi * TONES[0]))
        assert found == pytest.approx([small, large], rel=0.01)


def test_current_sign_matters():
    # a current that lags its voltage is inductive and must read as a negative capacitance
    plus, minus = port_run(1, 0.5e-12, 0.0), port_run(-1, 0.5e-12, 0.0)
    flipped = [(t, v, -i, vd) for t, v, i, vd in (plus, minus)]
    y = cport.admittance(flipped, TONES, T0, T1)
    assert np.all(y.imag < 0)


def test_single_run_is_refused():
    with pytest.raises(ValueError):
        cport.admittance([port_run(1, 0.5e-12, 0.0)], TONES, T0, T1)


def test_pair_without_tone_fails():
    t, v, i, vd = port_run(1, 0.5e-12, 0.0, amplitude=0.0)
    with pytest.raises(cport.CportError):
        cport.admittance([(t, v, i, vd), (t, v, i, vd)], TONES, T0, T1)


def test_stopped_oscillator_fails():
    t, v, i, _ = port_run(1, 0.5e-12, 0.0)
    with pytest.raises(cport.CportError):
        cport.admittance([(t, v, i, np.zeros_like(t)), (t, v, i, np.zeros_like(t))], TONES, T0, T1)


def test_truncated_run_fails():
    t, v, i, vd = port_run(1, 0.5e-12, 0.0)
    short = t < 4e-9
    with pytest.raises(cport.CportError):
        cport.admittance([(t[short], v[short], i[short], vd[short])] * 2, TONES, T0, T1)


def test_window_must_hold_whole_periods():
    cport.check_window(TONES, T0, T1)
    with pytest.raises(ValueError):
        cport.check_window(TONES, T0, T0 + 40e-9)


def test_cycle_means_average_whole_cycles():
    t = np.linspace(0, 10 / F_OSC, 20001)
    vd = np.sin(2 * math.pi * F_OSC * t - 0.3)
    signal = 3.0 + np.sin(4 * math.pi * F_OSC * t)
    middle, (mean,) = cport.cycle_means(t, vd, signal)
    assert middle.size == 9
    assert mean == pytest.approx(np.full(9, 3.0), abs=1e-4)
