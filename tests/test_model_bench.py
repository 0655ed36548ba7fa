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


def _gain(skew_ps):
    offsets = np.arange(-20, 150, 7) * 1e-12
    return {"offsets": list(offsets), "differences": list(offsets + skew_ps * 1e-12)}


def _model(early_ps, late_ps):
    return {"phasemon_early_edge_offset_ps": early_ps, "phasemon_late_edge_offset_ps": late_ps,
            "phasemon_lock_5g6_difference_ps": 70.0, "phasemon_lock_5g8_difference_ps": 400.0}


def test_phase_monitor_edges_are_mapped_to_widths_and_compared_with_two_t_inv():
    # offsets 40 and 80 ps are widths 58 and 98 ps with an 18 ps skew; 2 t_inv = 80 ps
    figures = model.phase_monitor_figures(_model(40.0, 80.0), _gain(18.0), 40e-12)
    assert figures["phasemon_early_edge_ps"] == pytest.approx(58.0)
    assert figures["phasemon_late_edge_ps"] == pytest.approx(98.0)
    assert figures["phasemon_design_early_ps"] == pytest.approx(60.0)
    assert figures["phasemon_design_late_ps"] == pytest.approx(100.0)
    assert figures["phasemon_edge_error_ps"] == pytest.approx(2.0)
    assert figures["phasemon_lock_5g6_width_difference_ps"] == pytest.approx(88.0)
    # a lock reading outside the gain deck's sweep gives no width figure
    assert "phasemon_lock_5g8_width_difference_ps" not in figures


def test_phase_monitor_error_is_the_worse_edge_in_either_order():
    early_worse = model.phase_monitor_figures(_model(37.0, 81.0), _gain(20.0), 40e-12)
    late_worse = model.phase_monitor_figures(_model(41.0, 77.0), _gain(20.0), 40e-12)
    assert early_worse["phasemon_edge_error_ps"] == pytest.approx(3.0)
    assert late_worse["phasemon_edge_error_ps"] == pytest.approx(3.0)
    # the window is centred on 2 t_inv, so t_inv 30 ps puts it at 40 to 80 ps
    assert model.phase_monitor_figures(_model(40.0, 80.0), _gain(0.0), 30e-12)["phasemon_edge_error_ps"] == \
        pytest.approx(0.0, abs=1e-9)


def test_phase_monitor_fails_on_missing_or_garbled_input():
    with pytest.raises(model.BenchError):
        model.phase_monitor_figures({"phasemon_early_edge_offset_ps": 40.0}, _gain(18.0), 40e-12)
    with pytest.raises(model.BenchError):
        model.phase_monitor_figures(_model(40.0, 200.0), _gain(18.0), 40e-12)
    garbled = _gain(18.0)
    garbled["offsets"][3] = garbled["offsets"][2]
    with pytest.raises(model.BenchError):
        model.phase_monitor_figures(_model(40.0, 80.0), garbled, 40e-12)
    short = _gain(18.0)
    short["differences"] = short["differences"][:-1]
    with pytest.raises(model.BenchError):
        model.phase_monitor_figures(_model(40.0, 80.0), short, 40e-12)
    with pytest.raises(model.BenchError):
        model.phase_monitor_figures(_model(float("nan"), 80.0), _gain(18.0), 40e-12)
