import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402


def test_echoed_reads_a_quoted_row():
    log = 'note\n"iup_code 1E-05 2.5e-05 -3"\nleak -1.2e-10\n'
    assert model.echoed(log, "iup_code", 3) == [1e-05, 2.5e-05, -3.0]
    assert model.echoed(log, "leak", 1) == [-1.2e-10]


def test_echoed_fails_on_missing_short_or_garbled_rows():
    log = '"iup_code 1E-05 2.5e-05"\nleak nan\nitest 3.9e-05 volts\n'
    with pytest.raises(model.BenchError):
        model.echoed(log, "idn_code")
    with pytest.raises(model.BenchError):
        model.echoed(log, "iup_code", 64)
    with pytest.raises(model.BenchError):
        model.echoed(log, "leak")
    with pytest.raises(model.BenchError):
        model.echoed(log, "itest")


def test_lock_point_takes_the_band_nearest_the_middle():
    grid = np.linspace(0.25, 0.95, 15)
    near = 5.8e9 + 4e8 * (grid - 0.62)
    far = 5.8e9 + 4e8 * (grid - 0.85)
    assert model.lock_point({3: far, 4: near}, grid) == (4, pytest.approx(0.62))
    assert model.lock_point({3: near, 4: far}, grid) == (3, pytest.approx(0.62))


def test_lock_point_fails_when_no_band_holds_the_target():
    grid = np.linspace(0.25, 0.95, 15)
    with pytest.raises(model.BenchError):
        model.lock_point({0: 6.3e9 + 4e8 * grid}, grid)


def test_code_pins_follow_the_code():
    assert model.code_nets(24) == "low high high low low low"
    assert model.set_code(5, 1.2).splitlines()[0] == "alter vcode0 dc = 1.2"
    assert model.set_code(5, 1.2).splitlines()[1] == "alter vcode1 dc = 0"
