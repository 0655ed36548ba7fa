import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from hushspur import fits  # noqa: E402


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


def test_monotone_cubic_known_values():
    from hushspur import fits

    x, y = [0.0, 1.0, 2.0], [0.0, 1.0, 4.0]
    # knot slopes 1, 1.5 and 3; the Hermite cubic at 0.5 gives 0.4375
    assert fits.monotone_cubic(x, y, 0.5) == pytest.approx(0.4375)
    assert fits.monotone_cubic(x, y, 1.0) == pytest.approx(1.0)
    assert fits.monotone_cubic(x, y, 3.0) == pytest.approx(7.0)
    assert fits.monotone_cubic(x, y, -1.0) == pytest.approx(-1.0)
    line = np.linspace(0.25, 0.95, 15)
    assert fits.monotone_cubic(line, 5e9 + 3e8 * line, 0.437) == pytest.approx(5e9 + 3e8 * 0.437)
    for bad in (([0.0, 0.0], [1.0, 2.0], 0.5), ([0.0, 1.0], [1.0, float("nan")], 0.5), ([0.0], [1.0], 0.0),
                ([0.0, 1.0], [1.0, 2.0], float("nan"))):
        with pytest.raises(fits.FitError):
            fits.monotone_cubic(*bad)


# the fine sweep of the phase monitor's flags

def test_fine_offsets_cover_each_bracket_with_margins_in_steps_no_longer_than_asked():
    groups = model.fine_offsets([(40e-12, 47e-12), (101.3e-12, 108.3e-12)], 0.8e-12, 0.4e-12)
    assert len(groups) == 2
    for group, (low, high) in zip(groups, [(40e-12, 47e-12), (101.3e-12, 108.3e-12)]):
        assert group[0] == pytest.approx(low - 0.4e-12)
        assert group[-1] == pytest.approx(high + 0.4e-12)
        steps = np.diff(group)
        assert np.all(steps > 0) and steps.max() <= 0.8e-12 * (1 + 1e-9)
        assert len(group) == 11
    # a step that divides the span exactly adds no extra point
    assert len(model.fine_offsets([(0.0, 7e-12)], 1e-12, 0.0)[0]) == 8
    for bad in ([(47e-12, 40e-12)], [(40e-12, float("nan"))]):
        with pytest.raises(model.BenchError):
            model.fine_offsets(bad, 0.8e-12, 0.4e-12)
    with pytest.raises(model.BenchError):
        model.fine_offsets([(40e-12, 47e-12)], 0.0, 0.4e-12)


TRUE_EDGES = {"lock_early": 17.3e-12, "mon_early": 45.9e-12, "mon_late": 84.6e-12, "lock_late": 152.2e-12}


def fine_fitter(monkeypatch, edges=TRUE_EDGES):
    """A Fitter whose fine passes read flags with known edges, through a source-to-PFD skew of 0.3 ps
    and a few tens of femtoseconds of unequal steps; it keeps the delays of every pass."""
    fitter = model.Fitter(model.spice.Environment(None, None, None, "tt", 1.2))
    passes = []

    def schedule_run(name, title, pumps, delays, vectors, columns, warmup=10, t_max=20e-12):
        passes.append((name, list(delays), warmup, t_max))
        fitter.deck_cpu[name] = 2.0
        return np.array(delays), len(delays)

    def sweep_cycles(wave, count, warmup=10):
        offset = wave[warmup:] + 0.3e-12 + 0.04e-12 * np.sin(np.arange(count - warmup))
        result = {"offset": offset, "width": 1.3 * offset + 2e-12, "rise": offset - 12e-12,
                  "charge": np.zeros(offset.size)}
        for name, rising in model.FLAGS:
            result[name] = offset > edges[name] if rising else offset < edges[name]
        return result

    monkeypatch.setattr(fitter, "schedule_run", schedule_run)
    monkeypatch.setattr(fitter, "sweep_cycles", sweep_cycles)
    return fitter, passes


def test_fine_passes_find_known_edges_either_way_to_1_ps(monkeypatch):
    fitter, passes = fine_fitter(monkeypatch)
    # the coarse bracket of mon_late misses its edge by 1.6 ps, so its first span shows no change
    brackets = {"lock_early": (14.2e-12, 21.2e-12), "mon_early": (41.8e-12, 48.8e-12),
                "mon_late": (86.2e-12, 93.2e-12), "lock_late": (146.7e-12, 153.7e-12)}
    found, number, cpu = fitter.fine_edges("pumps", brackets, 0.3e-12)
    assert number == len(passes) == 3 and cpu == pytest.approx(6.0)
    assert all(warmup == model.FINE_WARMUP and t_max == model.FINE_MAX_STEP_S for _, _, warmup, t_max in passes)
    for name, rising in model.FLAGS:
        cycles = found[name]
        assert np.all(np.diff(cycles["offset"]) > 0)
        low, high = fits.flag_bracket(cycles["offset"], cycles["flag"], rising)
        width_low, width_high = fits.flag_bracket(cycles["width"], cycles["flag"], rising)
        assert low < TRUE_EDGES[name] < high
        assert high - low <= 1e-12 and width_high - width_low <= 1e-12
        assert fits.flag_edge(cycles["offset"], cycles["flag"], rising) == pytest.approx(TRUE_EDGES[name], abs=0.5e-12)
    # the first pass searches every span at no more than 2.1 ps, with the 0.3 ps skew taken off
    first = passes[0][1][model.FINE_WARMUP:]
    assert first[0] == pytest.approx(14.2e-12 - model.FINE_MARGIN_S - 0.3e-12)
    assert len(first) == 4 * 6


def test_fine_passes_run_only_the_flags_asked(monkeypatch):
    fitter, passes = fine_fitter(monkeypatch)
    brackets = {"mon_early": (41.8e-12, 48.8e-12), "mon_late": (80.2e-12, 87.2e-12)}
    found, number, _ = fitter.fine_edges("pumps", brackets, 0.3e-12)
    assert set(found) == set(brackets)
    assert len(passes[0][1]) == model.FINE_WARMUP + 2 * 6
    for name in brackets:
        rising = dict(model.FLAGS)[name]
        assert fits.flag_edge(found[name]["offset"], found[name]["flag"], rising) == pytest.approx(
            TRUE_EDGES[name], abs=0.5e-12)


def test_fine_passes_fail_on_a_flag_that_never_changes(monkeypatch):
    fitter, _ = fine_fitter(monkeypatch, dict(TRUE_EDGES, lock_late=400e-12))
    brackets = {"lock_early": (14.2e-12, 21.2e-12), "mon_early": (41.8e-12, 48.8e-12),
                "mon_late": (83.2e-12, 90.2e-12), "lock_late": (146.7e-12, 153.7e-12)}
    with pytest.raises(model.BenchError, match="lock_late not resolved"):
        fitter.fine_edges("pumps", brackets, 0.3e-12)


def test_fine_state_and_refinement():
    offsets = 40e-12 + np.array([0.0, 2.0, 4.1, 6.0, 8.2]) * 1e-12
    found = model.merge_cycles(None, {"offset": offsets, "width": offsets + 12e-12, "rise": offsets},
                               offsets > 44e-12)
    assert model.fine_state(found, True) == "refine"
    inside = model.refined_offsets(found, True)
    assert inside == pytest.approx([42.7e-12, 43.4e-12])
    found = model.merge_cycles(found, {"offset": np.array(inside), "width": np.array(inside) + 12e-12,
                                       "rise": np.array(inside)}, np.array(inside) > 44e-12)
    assert model.fine_state(found, True) == "done"
    everything_late = model.merge_cycles(None, {"offset": offsets, "width": offsets, "rise": offsets},
                                         np.ones(5, dtype=bool))
    assert model.fine_state(everything_late, True) == "below"
    assert model.fine_state(everything_late, False) == "above"


def test_width_map_takes_the_fine_cycles_inside_their_spans():
    coarse = np.arange(0.0, 50e-12, 7e-12)
    fine = np.array([13.6e-12, 14.4e-12, 15.2e-12, 16.0e-12, 35.0e-12, 35.8e-12])
    offsets, widths = model.width_map(coarse, coarse + 12e-12, fine, fine + 13e-12,
                                      [(13.6e-12, 16.0e-12), (35.0e-12, 35.8e-12)])
    assert np.all(np.diff(offsets) > 0)
    # the coarse cycles at 14 and 35 ps lie inside the spans and give way to the fine ones
    assert 14e-12 not in offsets
    assert widths[offsets == 35e-12] == pytest.approx([48e-12])
    assert list(widths[np.isin(offsets, fine)]) == pytest.approx(list(fine + 13e-12))
    assert widths[offsets == 21e-12][0] == pytest.approx(33e-12)
    assert offsets.size == coarse.size - 2 + fine.size


CODES = {"iup": [100e-6 * code / 24 for code in range(64)], "idn": [140e-6 * code / 24 for code in range(64)],
         "vout": [0.3, 0.6, 0.9], "iup_shape": [1.02, 1.0, 0.96], "idn_shape": [0.96, 1.0, 1.04]}
SHARP = {"t_pfd": 150e-12, "q_up": 20e-15, "tau_up_on": 1e-15, "tau_up_off": 1e-15, "tau_dn_on": 1e-15,
         "tau_dn_off": 1e-15}


def test_pump_levels_and_gain_share_at_the_lock_voltage():
    iup, idn = model.pump_levels(CODES, 12, 0.75)
    assert iup == pytest.approx(50e-6 * 0.98)
    assert idn == pytest.approx(70e-6 * 1.02)
    gain = {"charge_slope": 0.8 * iup, "code": 12, "vlock": 0.75}
    assert model.gain_share(gain, CODES) == pytest.approx(0.8)
    with pytest.raises(model.BenchError):
        model.pump_levels(CODES, 64, 0.6)


@pytest.mark.parametrize("balance, expected_fc", [(30e-12, 23.0), (-30e-12, 15.8)])
def test_balanced_dn_charge_of_sharp_pulses(balance, expected_fc):
    # UP window 200 ps at the fit code, so 50 ps of stretch; at code 12 and vdd/2 the UP pulse carries
    # 50 uA over max(offset, 0) + 200 ps, and the DN window that matches it at 70 uA sets the stretch
    gain = {"balance_offset": balance, "code": 12, "vlock": 0.6}
    assert model.balanced_dn_charge(SHARP, gain, CODES, 0.0) * 1e15 == pytest.approx(expected_fc, rel=1e-6)


def test_balanced_dn_charge_puts_the_model_lock_on_the_balance():
    pulses = dict(SHARP, tau_up_on=12e-12, tau_up_off=8e-12, tau_dn_on=10e-12, tau_dn_off=7e-12, q_up=70e-15)
    gain = {"balance_offset": 18e-12, "code": 17, "vlock": 0.7}
    leak = 2e-9
    q_dn = model.balanced_dn_charge(pulses, gain, CODES, leak)
    taus_up = (pulses["tau_up_on"], pulses["tau_up_off"])
    taus_dn = (pulses["tau_dn_on"], pulses["tau_dn_off"])
    up_stretch = model.window_for_charge(pulses["q_up"], CODES["iup"][24], *taus_up) - pulses["t_pfd"]
    dn_stretch = model.window_for_charge(q_dn, CODES["idn"][24], *taus_dn) - pulses["t_pfd"]
    iup, idn = model.pump_levels(CODES, 17, 0.7)

    def net(offset):
        reset = max(0.0, offset) + pulses["t_pfd"]
        return (model.pulse_charge(iup, reset + up_stretch, *taus_up)
                - model.pulse_charge(idn, reset - offset + dn_stretch, *taus_dn) + leak / model.F_REF)

    assert net(18e-12) == pytest.approx(0.0, abs=1e-20)
    assert net(28e-12) > 0 > net(8e-12)


def test_window_for_charge_inverts_the_pulse():
    width = model.window_for_charge(30e-15, 150e-6, 20e-12, 10e-12)
    assert model.pulse_charge(150e-6, width, 20e-12, 10e-12) == pytest.approx(30e-15)
    with pytest.raises(model.BenchError):
        model.window_for_charge(-1e-15, 150e-6, 20e-12, 10e-12)


def test_gain_error_is_a_percentage_of_the_fitted_gain():
    assert model.gain_error_pct(0.76, 0.8) == pytest.approx(5.0)
    assert model.gain_error_pct(1.6, 0.8) == pytest.approx(100.0)
    for bad in ((float("nan"), 0.8), (0.8, 0.0), (-0.8, 0.8), (0.8, None)):
        with pytest.raises(model.BenchError):
            model.gain_error_pct(*bad)


def test_balance_point_of_a_straight_charge_line():
    # 2 uA a picosecond crossing zero at 37 ps, widths 14 ps above the offsets
    offsets = np.array([30, 37.5, 44, 51]) * 1e-12
    charges = 2e-6 * (offsets - 37e-12)
    zero, width = model.balance_point(offsets, charges, offsets + 14e-12)
    assert zero == pytest.approx(37e-12, abs=1e-16)
    assert width == pytest.approx(51e-12, abs=1e-16)
    assert model.balance_centre(offsets, charges) == pytest.approx(37e-12, abs=1e-16)
    # a sweep all on one side still points at the crossing
    later = offsets + 50e-12
    assert model.balance_centre(later, 2e-6 * (later - 67e-12)) == pytest.approx(67e-12, abs=1e-16)


def test_balance_centre_goes_between_two_sweeps_of_opposite_charge():
    # the planted fault's two sweeps at ff_cold, 0.3 V: all negative, then all positive
    offsets = np.array([10.1, 17.4, 24.6, 74.8, 81.9, 88.8]) * 1e-12
    charges = np.array([-11.97, -10.78, -9.56, 12.78, 17.96, 22.58]) * 1e-15
    centre = model.balance_centre(offsets, charges)
    assert centre == pytest.approx((24.6 + 9.56 * 50.2 / 22.34) * 1e-12, abs=1e-15)
    # the order of the sweeps does not matter
    assert model.balance_centre(offsets[::-1], charges[::-1]) == pytest.approx(centre, abs=1e-18)


def test_balance_point_fails_on_a_missed_falling_or_garbled_sweep():
    offsets = np.array([30, 37, 44, 51]) * 1e-12
    with pytest.raises(fits.FitError):
        model.balance_point(offsets, 2e-6 * (offsets - 80e-12), offsets)
    with pytest.raises(fits.FitError):
        model.balance_point(offsets, -2e-6 * (offsets - 40e-12), offsets)
    with pytest.raises(fits.FitError):
        model.balance_point(offsets, 2e-6 * (offsets - 40e-12), offsets[:3])
    with pytest.raises(fits.FitError):
        model.balance_point(offsets, 2e-6 * (offsets - 40e-12), [1e-12, np.nan, 2e-12, 3e-12])
    with pytest.raises(model.BenchError):
        model.balance_centre(offsets, -2e-6 * (offsets - 40e-12))
    with pytest.raises(model.BenchError):
        model.balance_centre(offsets, [1e-15, np.inf, 2e-15, 3e-15])
    with pytest.raises(model.BenchError):
        model.balance_centre(offsets[:1], [1e-15])


def test_balance_voltages_leave_an_edge_near_the_lock_to_the_gain_deck():
    assert model.balance_voltages(0.6, 1.2) == [("bottom", 0.3), ("top", pytest.approx(0.9))]
    assert model.balance_voltages(0.32, 1.14) == [("top", pytest.approx(0.84))]
    with pytest.raises(model.BenchError):
        model.balance_voltages(float("nan"), 1.2)


def test_balance_table_shifts_from_the_lock_in_ascending_voltage():
    gain = dict(_gain(14.0), vlock=0.71, balance_offset=77e-12)
    points = [{"label": "top", "vtune": 0.84, "offset": 96.5e-12, "width": 110e-12},
              {"label": "bottom", "vtune": 0.3, "offset": 15e-12, "width": 31e-12}]
    table = model.balance_table(gain, points)
    assert table["vtune"] == [0.3, 0.71, 0.84]
    assert table["shift"] == pytest.approx([-62e-12, 0.0, 19.5e-12], abs=1e-18)
    assert [point["label"] for point in table["points"]] == ["bottom", "lock", "top"]
    assert table["points"][1]["width"] == pytest.approx(91e-12)
    with pytest.raises(model.BenchError):
        model.balance_table(gain, [dict(points[0], vtune=0.71)])
    with pytest.raises(model.BenchError):
        model.balance_table(gain, [dict(points[0], offset=float("nan"))])
