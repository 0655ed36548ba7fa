import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))

import loop_filter  # noqa: E402

R2 = 7e3
C2 = 26e-12


def series_rc(port_shunt=0.0):
    """R2 in series with C2 seen from both ports, so z21 = z22 and a port capacitance loads it."""
    f = np.logspace(4, 9, 5001)
    z = R2 + 1 / (2j * math.pi * f * C2)
    return {"f": f, "z11": z, "z12": z, "z21": z, "z22": z, "r2": R2}


def analytic(gain_icp_kvco, n, delay):
    """Crossover and margin of g·Icp·K·(R2 + 1/sC2)·exp(-s·delay)/(N·s), by bisection on |L| = 1."""
    def magnitude(f):
        w = 2 * math.pi * f
        return gain_icp_kvco * abs(R2 + 1 / (1j * w * C2)) / (n * w)
    low, high = 1e4, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    fc = math.sqrt(low * high)
    w = 2 * math.pi * fc
    return fc, math.degrees(math.atan(w * R2 * C2)) - math.degrees(w * delay)


def test_crossover_and_margin_of_known_loop():
    network = series_rc()
    loop = loop_filter.open_loop(network, 0.0, 300e-6, 0.9, 450e6, 29)
    fc, margin = loop_filter.crossover(network["f"], loop)
    fc_expected, margin_expected = analytic(0.9 * 300e-6 * 450e6, 29, loop_filter.DIV_DELAY)
    assert fc == pytest.approx(fc_expected, rel=1e-3)
    assert margin == pytest.approx(margin_expected, abs=0.05)


def test_halving_the_gain_lowers_the_crossover():
    network = series_rc()
    full = loop_filter.crossover(network["f"], loop_filter.open_loop(network, 0.0, 300e-6, 1.0, 450e6, 29))[0]
    half = loop_filter.crossover(network["f"], loop_filter.open_loop(network, 0.0, 150e-6, 1.0, 450e6, 29))[0]
    assert half < 0.75 * full


def test_port_capacitance_costs_margin():
    # a port capacitor across the R2-C2 branch adds a pole near 1/(2 pi R2 C)
    network = series_rc()
    bare = loop_filter.crossover(network["f"], loop_filter.open_loop(network, 0.0, 300e-6, 1.0, 450e6, 29))[1]
    loaded = loop_filter.crossover(network["f"], loop_filter.open_loop(network, 1e-12, 300e-6, 1.0, 450e6, 29))[1]
    assert loaded < bare - 5


def test_no_crossing_fails():
    network = series_rc()
    with pytest.raises(loop_filter.SizingError):
        loop_filter.crossover(network["f"], loop_filter.open_loop(network, 0.0, 1e-12, 1.0, 1.0, 29))


def test_port_at_interpolates_between_the_three_points():
    c_port = (0.69e-12, 0.51e-12, 0.35e-12)
    assert loop_filter.port_at(c_port, 0.3, 1.2) == pytest.approx(0.69e-12)
    assert loop_filter.port_at(c_port, 0.75, 1.2) == pytest.approx(0.43e-12)
    assert loop_filter.port_at(c_port, 0.45, 1.2) == pytest.approx(0.60e-12)


def test_node_capacitances_of_a_pi_network():
    f = np.logspace(6, 9, 301)
    s = 2j * math.pi * f
    c_a, c_b, r = 0.8e-12, 0.3e-12, 1e3
    # Z of a pi network: shunt c_a, series r, shunt c_b
    y = np.array([[s * c_a + 1 / r, -1 / r + 0 * s], [-1 / r + 0 * s, s * c_b + 1 / r]])
    z = np.linalg.inv(np.moveaxis(y, -1, 0))
    network = {"f": f, "z11": z[:, 0, 0], "z12": z[:, 0, 1], "z21": z[:, 1, 0], "z22": z[:, 1, 1]}
    found = loop_filter.node_capacitances(network)
    assert found == pytest.approx((c_a, c_b), rel=1e-6)
