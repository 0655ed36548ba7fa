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
