import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402

PS = 1e-12


def pulse(t, level, start, stop, tau_on, tau_off):
    """First-order rise from start, first-order fall from stop."""
    rising = np.where(t > start, level * (1 - np.exp(-(t - start) / tau_on)), 0.0)
    at_stop = level * (1 - math.exp(-(stop - start) / tau_on))
    return np.where(t < stop, rising, at_stop * np.exp(-(t - stop) / tau_off))


@pytest.fixture
def time_axis():
    return np.linspace(0, 2e-9, 20001)


# first-order fit of a lone pulse

def test_fit_recovers_both_time_constants(time_axis):
    current = pulse(time_axis, 300e-6, 200 * PS, 1200 * PS, 20 * PS, 50 * PS)
    fit = pump.first_order_fit(time_axis, current, 300e-6, 190 * PS, 1190 * PS)
    assert fit["tau_on"] == pytest.approx(20 * PS, rel=0.01)
    assert fit["tau_off"] == pytest.approx(50 * PS, rel=0.01)
    assert fit["start"] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert fit["stop"] == pytest.approx(1200 * PS, abs=0.5 * PS)
    assert fit["t50"] - 200 * PS == pytest.approx(20 * PS * math.log(2), rel=0.01)


def test_fit_does_not_swap_rise_and_fall(time_axis):
    current = pulse(time_axis, 300e-6, 200 * PS, 1200 * PS, 50 * PS, 20 * PS)
    fit = pump.first_order_fit(time_axis, current, 300e-6, 190 * PS, 1190 * PS)
    assert fit["tau_on"] == pytest.approx(50 * PS, rel=0.01)
    assert fit["tau_off"] == pytest.approx(20 * PS, rel=0.01)


def test_fit_takes_the_last_fall_through_90_percent(time_axis):
    current = pulse(time_axis, 300e-6, 200 * PS, 1200 * PS, 20 * PS, 50 * PS)
    dip = (time_axis > 800 * PS) & (time_axis < 820 * PS)
    current = np.where(dip, 200e-6, current)
    fit = pump.first_order_fit(time_axis, current, 300e-6, 190 * PS, 1190 * PS)
    assert fit["fall90"] == pytest.approx(1200 * PS + 50 * PS * math.log(10 / 9), abs=0.2 * PS)
    assert fit["tau_off"] == pytest.approx(50 * PS, rel=0.01)


def test_fit_fails_when_the_current_never_settles(time_axis):
    current = pulse(time_axis, 300e-6, 200 * PS, 1200 * PS, 600 * PS, 50 * PS)
    with pytest.raises(ValueError, match="90%"):
        pump.first_order_fit(time_axis, current, 300e-6, 190 * PS, 1190 * PS)


def test_fit_fails_on_a_bad_level_or_gate(time_axis):
    current = pulse(time_axis, 300e-6, 200 * PS, 1200 * PS, 20 * PS, 50 * PS)
    with pytest.raises(ValueError):
        pump.first_order_fit(time_axis, current, 0.0, 190 * PS, 1190 * PS)
    with pytest.raises(ValueError):
        pump.first_order_fit(time_axis, current, 300e-6, 1190 * PS, 190 * PS)


# lock point and incremental gain

def test_lock_line_finds_zero_charge_in_either_order():
    offsets = np.array([40, 60, 80]) * PS
    charges = 300e-6 * (offsets - 55 * PS)
    for order in (slice(None), slice(None, None, -1)):
        delay, slope = pump.lock_line(offsets[order], charges[order])
        assert delay == pytest.approx(55 * PS, abs=1e-3 * PS)
        assert slope == pytest.approx(300e-6, rel=1e-6)


def test_lock_line_rejects_a_falling_or_broken_line():
    offsets = [40 * PS, 60 * PS, 80 * PS]
    with pytest.raises(ValueError, match="does not rise"):
        pump.lock_line(offsets, [3e-15, 0.0, -3e-15])
    with pytest.raises(ValueError):
        pump.lock_line(offsets, [1e-15, float("nan"), 3e-15])
    with pytest.raises(ValueError):
        pump.lock_line(offsets, [1e-15, 2e-15])


def test_the_search_line_uses_the_three_offsets_around_the_zero():
    offsets = np.array([0, 20, 40, 60, 80]) * PS
    charges = 300e-6 * (offsets - 55 * PS)
    delay, slope, middle = pump.search_line(offsets, charges)
    assert delay == pytest.approx(55 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(300e-6, rel=1e-6)
    assert middle == pytest.approx(60 * PS)
    # a bending charge: the line through all five misses the zero by 5 ps, the local one by 1.5 ps
    bent = 3e-4 * (offsets - 35 * PS) + 2e6 * (offsets - 35 * PS) ** 2
    assert pump.lock_line(offsets, bent)[0] == pytest.approx(30.16 * PS, abs=0.05 * PS)
    delay, slope, middle = pump.search_line(offsets, bent)
    assert delay == pytest.approx(33.49 * PS, abs=0.05 * PS)
    assert middle == pytest.approx(40 * PS)


def test_the_search_line_names_the_last_middle_for_a_zero_past_the_end():
    offsets = np.array([0, 20, 40, 60, 80]) * PS
    delay, _, middle = pump.search_line(offsets, 300e-6 * (offsets - 110 * PS))
    assert delay == pytest.approx(110 * PS, abs=1e-3 * PS)
    assert middle == pytest.approx(60 * PS)


def test_the_search_line_refuses_bad_input():
    offsets = np.array([0, 20, 40, 60, 80]) * PS
    with pytest.raises(ValueError, match="does not rise"):
        pump.search_line(offsets, -300e-6 * (offsets - 40 * PS))
    with pytest.raises(ValueError, match="must rise"):
        pump.search_line(offsets[::-1], 300e-6 * (offsets[::-1] - 40 * PS))
    with pytest.raises(ValueError):
        pump.search_line(offsets[:2], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        pump.search_line(offsets, [1e-15, float("nan"), 2e-15, 3e-15, 4e-15])


def test_gain_is_a_share_of_iup_with_its_sign():
    span = 40 * PS
    assert pump.incremental_gain(-6e-15, 6e-15, span, 300e-6) == pytest.approx(1.0)
    assert pump.incremental_gain(-3e-15, 3e-15, span, 300e-6) == pytest.approx(0.5)
    assert pump.incremental_gain(6e-15, -6e-15, span, 300e-6) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        pump.incremental_gain(-6e-15, 6e-15, 0.0, 300e-6)


# the controller's trim code

def test_g0_is_read_from_the_controller(tmp_path):
    assert pump.trim.g0_reset() > 0
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "hushspur_ctrl.sv").write_text("  parameter logic [15:0] G0_RESET = 16'd2000\n")
    assert pump.trim.g0_reset(tmp_path) == 2000
    (tmp_path / "rtl" / "hushspur_ctrl.sv").write_text("  parameter logic [15:0] G0 = 2000\n")
    with pytest.raises(ValueError):
        pump.trim.g0_reset(tmp_path)


# cycles after enable

def test_cycle_one_opens_at_the_first_reference_edge():
    assert pump.cycle_edge(1) == pytest.approx(pump.T_START)
    assert pump.cycle_edge(10) == pytest.approx(pump.T_START + 9 * pump.T_REF)
    begin, end = pump.cycle_window(10)
    assert begin < pump.cycle_edge(10) < end
    assert end - begin == pytest.approx(pump.T_REF)
    with pytest.raises(ValueError):
        pump.cycle_edge(0)


def test_the_search_reads_no_cycle_before_the_settled_one():
    offsets = (40 * PS, 60 * PS, 80 * PS)
    delays, measured = pump.search_schedule(60 * PS, offsets)
    assert measured == [11, 13, 15]
    assert min(measured) >= pump.SETTLED_CYCLE
    assert delays[:9] == [60 * PS] * 9
    # each read cycle runs at its own offset, and so does the cycle before it
    for cycle, offset in zip(measured, offsets):
        assert delays[cycle - 1] == offset and delays[cycle - 2] == offset
    assert len(delays) == measured[-1]


def test_the_bench_search_starts_at_the_settled_cycle():
    offsets = [100 * PS + step * pump.GAIN_SPAN for step in pump.SEARCH_STEPS]
    delays, measured = pump.search_schedule(100 * PS, offsets)
    assert measured[0] == pump.SETTLED_CYCLE + 1
    assert delays[pump.SETTLED_CYCLE - 1] == pytest.approx(offsets[0])
    assert delays[pump.SETTLED_CYCLE - 2] == pytest.approx(100 * PS)


def test_the_hold_keeps_one_offset_then_steps_early_late_early():
    delays, ends = pump.hold_schedule(100 * PS)
    assert delays[:40] == [100 * PS] * 40
    assert ends == [42, 44, 46]
    assert delays[ends[0] - 1] == pytest.approx(80 * PS)
    assert delays[ends[1] - 1] == pytest.approx(120 * PS)
    assert delays[ends[2] - 1] == pytest.approx(80 * PS)
    assert len(delays) == 46
    with pytest.raises(ValueError):
        pump.hold_schedule(100 * PS, hold=5)


def test_balance_drift_is_signed_and_scaled_by_the_slope():
    slope = 300e-6
    assert pump.balance_drift(1e-15, 1.6e-15, slope) == pytest.approx(2 * PS)
    assert pump.balance_drift(1.6e-15, 1e-15, slope) == pytest.approx(-2 * PS)
    assert pump.balance_drift(1e-15, 1.6e-15, 2 * slope) == pytest.approx(1 * PS)
    for bad in (0.0, -slope, float("nan")):
        with pytest.raises(ValueError):
            pump.balance_drift(1e-15, 1.6e-15, bad)
    with pytest.raises(ValueError):
        pump.balance_drift(float("nan"), 1.6e-15, slope)


def test_the_centre_margin_is_the_room_inside_the_monitor_window():
    assert pump.width_centre_margin(75 * PS, 40 * PS) == pytest.approx(15 * PS)
    assert pump.width_centre_margin(85 * PS, 40 * PS) == pytest.approx(15 * PS)
    assert pump.width_centre_margin(26 * PS, 40 * PS) == pytest.approx(-34 * PS)
    assert pump.width_centre_margin(80 * PS, 40 * PS) == pytest.approx(20 * PS)


# the lock window across the tuning line

def test_the_search_can_keep_either_band_of_its_final_bracket():
    target = 1792
    assert pump.bracket_bands({4: 1800, 2: 1770, 3: 1785}, target) == [3, 4]
    assert pump.bracket_bands({4: 1760, 2: 1850, 3: 1795}, target) == [3, 4]
    # an exact count sits above
    assert pump.bracket_bands({4: 1792, 5: 1760, 6: 1740}, target) == [4, 5]
    with pytest.raises(ValueError):
        pump.bracket_bands({4: 1800, 6: 1795}, target)
    with pytest.raises(ValueError):
        pump.bracket_bands({}, target)


def test_the_width_map_follows_a_bent_walk_and_refuses_a_broken_one():
    delays = np.linspace(100, 400, 31) * PS
    # slope 1.5 below 250 ps, 1.2 above, as the PFD gives near zero offset and near lock
    differences = np.where(delays < 250 * PS, 1.5 * (delays - 250 * PS), 1.2 * (delays - 250 * PS))
    assert pump.width_map(delays, differences, 300 * PS) == pytest.approx(60 * PS)
    assert pump.width_map(delays, differences, 230 * PS) == pytest.approx(-30 * PS)
    # the same cycles in another order
    assert pump.width_map(delays[::-1], differences[::-1], 300 * PS) == pytest.approx(60 * PS)
    with pytest.raises(ValueError):
        pump.width_map(delays, differences, 450 * PS)
    with pytest.raises(ValueError):
        pump.width_map(delays, -differences, 300 * PS)
    with pytest.raises(ValueError):
        pump.width_map(delays[:1], differences[:1], 100 * PS)
    with pytest.raises(ValueError):
        pump.width_map(delays, np.full(delays.size, np.nan), 300 * PS)


def test_the_window_margin_takes_the_nearer_edge_with_its_sign():
    assert pump.window_margin(60 * PS, 48 * PS, 190 * PS) == pytest.approx(12 * PS)
    assert pump.window_margin(180 * PS, 48 * PS, 190 * PS) == pytest.approx(10 * PS)
    assert pump.window_margin(46 * PS, 48 * PS, 190 * PS) == pytest.approx(-2 * PS)
    assert pump.window_margin(200 * PS, 48 * PS, 190 * PS) == pytest.approx(-10 * PS)
    with pytest.raises(ValueError):
        pump.window_margin(60 * PS, 190 * PS, 48 * PS)


def test_the_walk_spans_its_centre_and_the_fine_cycles_stay_inside_their_bracket():
    delays = pump.walk_delays(300 * PS, (-20 * PS, 30 * PS), 10 * PS)
    assert delays == pytest.approx([280 * PS, 290 * PS, 300 * PS, 310 * PS, 320 * PS, 330 * PS])
    fine = pump.fine_delays((290 * PS, 300 * PS), 5, 5 * PS)
    assert fine == pytest.approx([285 * PS, 290 * PS, 295 * PS, 300 * PS, 305 * PS])
    with pytest.raises(ValueError):
        pump.fine_delays((300 * PS, 290 * PS))
    with pytest.raises(ValueError):
        pump.fine_delays((290 * PS, 300 * PS), 1)


def flag_readings(differences, edges):
    readings = []
    for difference in differences:
        reading = {"difference": difference}
        for flag in pump.FLAG_NAMES:
            reading[flag] = difference < edges[flag] if not pump.FLAG_RISING[flag] else difference > edges[flag]
        readings.append(reading)
    return readings


def test_walk_edges_read_each_flag_in_either_order():
    edges = {"lock_early": 47 * PS, "mon_early": 95 * PS, "mon_late": 133 * PS, "lock_late": 191 * PS}
    delays = list(np.arange(100, 450, 10) * PS)
    differences = [delay - 200 * PS for delay in delays]
    readings = flag_readings(differences, edges)
    found, brackets, widest = pump.walk_edges(delays, readings)
    for flag, edge in edges.items():
        assert found[flag] == pytest.approx(edge, abs=5 * PS)
        low, high = brackets[flag]
        assert low < edge + 200 * PS < high
    assert widest == pytest.approx(10 * PS)
    # the same cycles backwards give the same edges
    back, _, _ = pump.walk_edges(delays[::-1], readings[::-1])
    assert back == pytest.approx(found)
    # lock_early read the wrong way round is refused
    for reading in readings:
        reading["lock_early"] = not reading["lock_early"]
    with pytest.raises(ValueError):
        pump.walk_edges(delays, readings)


def test_walk_edges_refuse_a_flag_that_never_changes():
    edges = {"lock_early": -500 * PS, "mon_early": 95 * PS, "mon_late": 133 * PS, "lock_late": 191 * PS}
    delays = list(np.arange(100, 450, 10) * PS)
    with pytest.raises(ValueError):
        pump.walk_edges(delays, flag_readings([delay - 200 * PS for delay in delays], edges))


def test_cycle_readings_take_widths_and_the_held_flags():
    vdd = 1.2
    t = np.linspace(0, pump.cycle_edge(4), 200001)
    waves = {name: np.zeros_like(t) for name in ("ref", "fb", "up", "dn", *pump.FLAG_NAMES)}

    def high(name, begin, end):
        waves[name][(t >= begin) & (t < end)] = vdd

    for cycle, (offset, early) in zip((1, 2, 3), ((40 * PS, True), (120 * PS, False), (-30 * PS, True))):
        edge = pump.cycle_edge(cycle) + 200 * PS
        fb = edge + offset
        high("ref", edge, edge + 2e-9)
        high("fb", fb, fb + 2e-9)
        reset = max(edge, fb) + 150 * PS
        high("up", edge, reset + 10 * PS)
        high("dn", fb, reset)
        if early:
            high("lock_early", fb + 1e-9, pump.cycle_edge(cycle + 1) + 0.5e-9)
    readings = pump.cycle_readings(t, waves, [1, 2, 3], vdd)
    assert [reading["offset"] / PS for reading in readings] == pytest.approx([40, 120, -30], abs=0.1)
    assert [reading["difference"] / PS for reading in readings] == pytest.approx([50, 130, -20], abs=0.1)
    assert [reading["lock_early"] for reading in readings] == [True, False, True]
    assert not any(reading["lock_late"] for reading in readings)
    with pytest.raises(ValueError):
        pump.cycle_readings(t, waves, [1, 2, 3, 4], vdd)


# tuning-line ripple

def test_ripple_reads_the_reference_tone_of_the_settled_cycles():
    t = np.linspace(0, pump.cycle_edge(16), 40001)
    ramp = 2e-6 / pump.T_REF
    v = 0.6 + ramp * t + 50e-6 * np.sin(2 * np.pi * pump.F_REF * t) + 30e-6 * np.sin(4 * np.pi * pump.F_REF * t)
    # a large tone in the enable cycles must not leak into the settled reading
    v = v + np.where(t < pump.cycle_window(10)[0] - 0.5e-9, 1e-3 * np.sin(2 * np.pi * pump.F_REF * t), 0.0)
    ripple, drift = pump.tuning_ripple(t, v, 10, 3)
    assert ripple == pytest.approx(50e-6, rel=0.01)
    assert drift == pytest.approx(2e-6, rel=0.01)
    # a cosine phase and a falling ramp read the same
    v = 0.6 - ramp * t + 50e-6 * np.cos(2 * np.pi * pump.F_REF * t)
    ripple, drift = pump.tuning_ripple(t, v, 10, 3)
    assert ripple == pytest.approx(50e-6, rel=0.01)
    assert drift == pytest.approx(-2e-6, rel=0.01)


def test_ripple_fails_without_samples_in_its_cycles():
    t = np.linspace(0, pump.cycle_edge(5), 2001)
    with pytest.raises(ValueError):
        pump.tuning_ripple(t, np.zeros_like(t), 10, 3)


# off-state levels of the pump's inner nodes

def pump_waveforms(t, vdd=1.2):
    """UP on 150 to 400 ps and DN on 200 to 400 ps after each reference edge; each node's off level rises by cycle."""
    cycle = np.floor((t - pump.T_START) / pump.T_REF) + 1
    since = t - pump.cycle_edge(1) - (cycle - 1) * pump.T_REF
    up_on = (cycle >= 1) & (since > 150 * PS) & (since < 400 * PS)
    dn_on = (cycle >= 1) & (since > 200 * PS) & (since < 400 * PS)
    levels = {
        "g1p": np.where(up_on, 0.5, 1.3 - 0.001 * cycle),
        "p1d": np.where(up_on, 0.9, 1.19 + 0.0001 * cycle),
        "g1n": np.where(dn_on, 0.6, -0.1 + 0.001 * cycle),
        "n1d": np.where(dn_on, 0.3, 0.05 - 0.0001 * cycle),
    }
    return levels, np.where(up_on, 0.0, vdd), np.where(dn_on, vdd, 0.0)


def test_off_levels_are_read_before_each_cycles_edge():
    t = np.linspace(0, pump.cycle_edge(41), 200001)
    levels, sw_p, sw_n = pump_waveforms(t)
    found = pump.off_levels(t, levels, sw_p, sw_n, (10, 40), 1.2)
    # the sample 250 ps before cycle 10's edge still lies in cycle 9's off state
    assert found["g1p", 10] == pytest.approx(1.3 - 0.009, abs=1e-6)
    assert found["g1p", 40] == pytest.approx(1.3 - 0.039, abs=1e-6)
    assert found["g1n", 10] == pytest.approx(-0.1 + 0.009, abs=1e-6)
    assert found["p1d", 40] == pytest.approx(1.19 + 0.0039, abs=1e-6)
    assert found["n1d", 10] == pytest.approx(0.05 - 0.0009, abs=1e-6)


def test_off_levels_refuse_a_source_that_is_on():
    t = np.linspace(0, pump.cycle_edge(41), 200001)
    levels, sw_p, sw_n = pump_waveforms(t)
    with pytest.raises(ValueError, match="is on"):
        pump.off_levels(t, levels, sw_p, sw_n, (10, 40), 1.2, lead=-300 * PS)
    with pytest.raises(ValueError, match="is on"):
        pump.off_levels(t, levels, 1.2 - sw_p, sw_n, (10,), 1.2)


def test_off_levels_fail_on_a_missing_node_or_a_short_run():
    t = np.linspace(0, pump.cycle_edge(41), 200001)
    levels, sw_p, sw_n = pump_waveforms(t)
    del levels["n1d"]
    with pytest.raises(ValueError, match="n1d"):
        pump.off_levels(t, levels, sw_p, sw_n, (10, 40), 1.2)
    levels, sw_p, sw_n = pump_waveforms(t)
    levels["g1n"] = np.where(t > pump.cycle_edge(30), np.nan, levels["g1n"])
    with pytest.raises(ValueError, match="g1n"):
        pump.off_levels(t, levels, sw_p, sw_n, (10, 40), 1.2)
    with pytest.raises(ValueError, match="sw_n"):
        pump.off_levels(t, pump_waveforms(t)[0], sw_p, sw_n[:-1], (10, 40), 1.2)
    short = t[t < pump.cycle_edge(20)]
    levels, sw_p, sw_n = pump_waveforms(short)
    with pytest.raises(ValueError, match="outside"):
        pump.off_levels(short, levels, sw_p, sw_n, (10, 40), 1.2)


# log parsing

def test_measures_reads_numbers_and_skips_words():
    log = "t_pfd               =  2.00180e-10 targ=  1.2e-08\ncharge3 = -5.97601e-15 from= 1e-08\nnote = none\n"
    values = pump.measures(log)
    assert values["t_pfd"] == pytest.approx(2.0018e-10)
    assert values["charge3"] == pytest.approx(-5.97601e-15)
    assert "note" not in values


def test_a_missing_measure_fails():
    with pytest.raises(pump.BenchError, match="t_inv"):
        pump.needed({"t_pfd": 2e-10}, ("t_pfd", "t_inv"), "in phase")


def test_code_bits_are_checked():
    assert pump.bits(24) == [0, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        pump.bits(64)


# configuration from the cells in the netlist

LOOP = {"refbuf", "pfd", "cp", "lf", "bias", "vco", "presc", "lobuf"}


def test_the_loop_blocks_select_the_full_bench():
    assert pump.bench_mode(LOOP) == "full"
    assert pump.bench_mode(LOOP - {"presc", "lobuf"}) == "full"


def test_the_pfd_and_pump_alone_select_the_pair():
    assert pump.bench_mode({"pfd", "cp"}) == "pair"
    assert pump.bench_mode({"pfd", "cp", "lf"}) == "pair"


def test_a_partial_loop_is_refused():
    for cells in ({"pfd", "cp", "bias"}, {"pfd", "cp", "refbuf", "vco"}, {"pfd"}, LOOP - {"pfd"}):
        with pytest.raises(pump.BenchError, match="netlist lacks"):
            pump.bench_mode(cells)


def test_an_extracted_pair_reads_as_the_pair(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text("* pfd, extracted\n.subckt pfd ref fb up dn vdd vss\n.ends pfd\n"
                       ".SUBCKT cp_inv a y vdd vss\n.ENDS\n.SUBCKT cp up dn en up_test ibias out vdd vss\n.ENDS cp\n")
    assert pump.cells_present(netlist) == {"pfd", "cp_inv", "cp"}
    assert pump.bench_mode(pump.cells_present(netlist)) == "pair"


# ratio over codes and window

def test_ratio_error_is_the_worst_point_against_the_target():
    window = {
        code: {"vout": (0.3, 0.6, 0.9), "iup": [100e-6] * 3, "idn": [142e-6, 142e-6, 142e-6]}
        for code in (8, 24, 63)
    }
    window[63]["idn"][0] = 135e-6
    figures, worst = pump.ratio_figures({"window": window, "leak": 0.0}, 24, 1.42)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 - 1.35 / 1.42))
    assert worst == (63, 0.3)
    assert figures["ratio_c24_mid"] == pytest.approx(1.42)
    assert figures["ratio_window_pct_c63"] == pytest.approx(100 * (1.35 / 1.42 - 1))


def test_a_pump_current_that_is_not_positive_fails():
    window = {code: {"vout": (0.3, 0.6, 0.9), "iup": [100e-6, 0.0, 100e-6], "idn": [142e-6] * 3} for code in (8, 24, 63)}
    with pytest.raises(pump.BenchError, match="not positive"):
        pump.ratio_figures({"window": window, "leak": 0.0}, 24, 1.42)


class DeckSeen(Exception):
    pass


def test_the_pair_decks_feed_ibias_from_a_bench_source(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pfd ref fb up dn vdd vss\n.ends\n.subckt cp up dn en up_test ibias out vdd vss\n.ends\n")
    bench = pump.Bench(pump.spice.Environment(header, netlist, tmp_path, "tt", 1.2))
    bench.ibias = {8: 12.5e-6, 24: 37.6e-6, 63: 98.7e-6}
    decks = {}

    def deck(name, title, body, extra="", may_fail=()):
        decks[name] = body
        raise DeckSeen

    monkeypatch.setattr(bench, "deck", deck)
    for step in (lambda: bench.in_phase(24), lambda: bench.dc_currents([8, 24, 63])):
        with pytest.raises(DeckSeen):
            step()
    in_phase, dc = decks["in_phase_24"], decks["dc_currents_8_24_63"]
    assert "iicpa vddb icpa dc 3.760000e-05" in in_phase
    assert "xpfd ref fb up dn" in in_phase
    assert "xbias" not in in_phase and "xrefbuf" not in in_phase and "probe_rise" not in in_phase
    assert "alter iicp dc = 9.870000e-05" in dc and "vcode" not in dc


def loop_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "loop.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in sorted(LOOP)))
    return pump.Bench(pump.spice.Environment(header, netlist, tmp_path, "tt", 1.2))


def test_the_trim_runs_the_shared_decks_within_the_benchs_workers(tmp_path, monkeypatch):
    bench = loop_bench(tmp_path)
    seen = {}

    def controller_trim(env, modulus, g0, run, extra):
        seen.update(modulus=modulus, g0=g0, extra=extra)
        deck = tmp_path / "trim_levels.spice"
        deck.write_text("* deck\n")
        monkeypatch.setattr(pump.spice, "run_ngspice",
                            lambda path, cwd, log: "Total analysis time (seconds) = 2.5\n")
        run(deck, tmp_path / "trim_levels.log")
        return {"band": 2, "code": 33, "vlock": 0.46, "kv": 410e6}

    monkeypatch.setattr(pump.calibration, "controller_trim", controller_trim)
    assert bench.controller_trim()["code"] == 33
    assert seen == {"modulus": 29, "g0": pump.trim.g0_reset(), "extra": ""}
    assert bench.deck_seconds["trim_levels"] == 2.5

    def refused(*args, **kwargs):
        raise ValueError("the trimmed code 70 is above 63 (FAIL_CODE_HIGH)")

    monkeypatch.setattr(pump.calibration, "controller_trim", refused)
    with pytest.raises(pump.BenchError, match="above 63"):
        bench.controller_trim()


def test_the_lock_point_must_lie_inside_the_tuning_window(tmp_path):
    bench = loop_bench(tmp_path)
    assert bench.oscillator({"band": 2, "vlock": 0.46, "kv": 410e6}) == {"band": 2, "vlock": 0.46, "kv": 410e6}
    for vlock, kv in ((0.25, 410e6), (0.95, 410e6), (0.46, -1.0)):
        with pytest.raises(pump.BenchError):
            bench.oscillator({"band": 2, "vlock": vlock, "kv": kv})


# the locked cycle's current, split by segment and by edge

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
REF_PATH = 190 * PS
LEAD = 56 * PS
GATES = {"up_on": 576 * PS, "dn_on": 621 * PS, "dn_off": 834 * PS, "up_off": 889 * PS}
DELAYS = {"up": (270 * PS, 30 * PS), "dn": (127 * PS, 40 * PS)}
# (level, start, stop) after each reference edge at the PFD
BLOCKS = {
    "up_kick": (-400e-6, 546 * PS, 586 * PS),
    "dn_kick": (200e-6, 600 * PS, 640 * PS),
    "dn_only": (-250e-6, 760 * PS, 840 * PS),
    "overlap": (-100e-6, 850 * PS, 870 * PS),
    "up_only": (500e-6, 880 * PS, 910 * PS),
    "tail": (50e-6, 950 * PS, 1250 * PS),
}


def locked_waveforms(cycles=13, step=1 * PS, blocks=BLOCKS, vdd=1.2):
    """Reference, feedback, switch gates and pump current of a locked pump, every cycle alike."""
    t = np.arange(0, pump.cycle_edge(cycles + 1), step)
    since = (t - pump.T_START - REF_PATH) % pump.T_REF

    def level(begin, end, value, edge=2 * PS):
        rise = np.clip((since - begin) / edge + 0.5, 0, 1)
        fall = np.clip((since - end) / edge + 0.5, 0, 1)
        return value * (rise - fall)

    current = sum(level(begin, end, value, 0.1 * PS) for value, begin, end in blocks.values())
    return {
        "time": t,
        "current": current,
        "ref": level(0, 2.5e-9, vdd, 20 * PS),
        "fb": level(LEAD, LEAD + 2.5e-9, vdd, 20 * PS),
        "sw_p": vdd - level(GATES["up_on"], GATES["up_off"], vdd, 20 * PS),
        "sw_n": level(GATES["dn_on"], GATES["dn_off"], vdd, 20 * PS),
    }


def block_charge(name):
    value, begin, end = BLOCKS[name]
    return value * (end - begin)


def block_phasor(name, origin):
    """f_ref phasor of one block a period against origin, both after the reference edge."""
    value, begin, end = BLOCKS[name]
    omega = 2 * np.pi * pump.F_REF
    turns = np.exp(-1j * omega * (begin - origin)) - np.exp(-1j * omega * (end - origin))
    return 2 * pump.F_REF * value * turns / (1j * omega)


def test_gate_edges_are_read_once_a_cycle_and_in_order():
    data = locked_waveforms()
    edge = pump.cycle_edge(11) + REF_PATH
    found = pump.gate_edges(data["time"], data["sw_p"], data["sw_n"], pump.cycle_window(11), 1.2)
    for name, when in GATES.items():
        assert found[name] == pytest.approx(edge + when, abs=0.01 * PS)
    with pytest.raises(ValueError, match="up_on"):
        pump.gate_edges(data["time"], np.full_like(data["sw_p"], 1.2), data["sw_n"], pump.cycle_window(11), 1.2)
    # a DN gate upside down turns off before it turns on
    with pytest.raises(ValueError, match="DN"):
        pump.gate_edges(data["time"], data["sw_p"], 1.2 - data["sw_n"], pump.cycle_window(11), 1.2)


def test_windows_open_and_close_after_their_gates_and_never_turn_inside_out():
    windows = pump.source_windows(GATES, DELAYS)
    assert windows["up"] == pytest.approx((846 * PS, 919 * PS))
    assert windows["dn"] == pytest.approx((748 * PS, 874 * PS))
    late = pump.source_windows(GATES, {"up": (400 * PS, 0.0), "dn": DELAYS["dn"]})
    assert late["up"] == pytest.approx((976 * PS, 976 * PS))


def test_the_outside_current_goes_to_its_own_edge():
    windows = pump.source_windows(GATES, DELAYS)
    period = pump.T_REF
    cases = [(565, "up_on", 0), (620, "dn_on", 0), (740, "dn_on", 0), (1000, "up_off", 0), (3000, "up_off", 0),
             (-500, "up_on", 0), (-2000, "up_off", -1), (4000, "up_on", 1)]
    for when, edge, shift in cases:
        assert pump.edge_owner(when * PS, GATES, windows, period) == (edge, shift), when
    # with DN closing well before UP opens, DN's tail is its own turn-off's, not the UP turn-on's
    apart = {"up": (846 * PS, 919 * PS), "dn": (650 * PS, 700 * PS)}
    assert pump.edge_owner(750 * PS, GATES, apart, period) == ("dn_off", 0)
    assert pump.edge_owner(590 * PS, GATES, apart, period) == ("up_on", 0)


def test_the_split_gives_each_block_to_its_segment_and_edge():
    data = locked_waveforms()
    split = pump.locked_split(data, [10, 11, 12], DELAYS, 1.2)
    charges = {name: split["segments"][name][0] for name in pump.SEGMENTS}
    assert charges["up_only"] == pytest.approx(block_charge("up_only"), rel=1e-3)
    assert charges["dn_only"] == pytest.approx(block_charge("dn_only"), rel=1e-3)
    assert charges["overlap"] == pytest.approx(block_charge("overlap"), rel=1e-3)
    outside = block_charge("up_kick") + block_charge("dn_kick") + block_charge("tail")
    assert charges["outside"] == pytest.approx(outside, rel=1e-3)

    edges = split["outside"]
    assert edges["up_on"][0] == pytest.approx(block_charge("up_kick"), rel=1e-3)
    assert edges["dn_on"][0] == pytest.approx(block_charge("dn_kick"), rel=1e-3)
    assert edges["up_off"][0] == pytest.approx(block_charge("tail"), rel=1e-3)
    assert edges["dn_off"] == (0.0, 0j)

    # each edge's phasor is taken against its own window edge
    windows = pump.source_windows(GATES, DELAYS)
    assert edges["up_on"][1] == pytest.approx(block_phasor("up_kick", windows["up"][0]), rel=2e-3)
    assert edges["dn_on"][1] == pytest.approx(block_phasor("dn_kick", windows["dn"][0]), rel=2e-3)
    assert edges["up_off"][1] == pytest.approx(block_phasor("tail", windows["up"][1]), rel=2e-3)

    # the segments add up to the whole current's phasor, against the first cycle's start
    begin = pump.cycle_window(10)[0]
    whole = measure_phasor(data, begin)
    assert split["phasor"] == pytest.approx(whole, rel=1e-3)
    expected = sum(block_phasor(name, begin - pump.cycle_edge(10) - REF_PATH) for name in BLOCKS)
    assert whole == pytest.approx(expected, rel=2e-3)

    # windows against the edges that start them, the closings against the later input edge (fb)
    assert split["up_delay"] == pytest.approx(846 * PS, abs=0.05 * PS)
    assert split["dn_delay"] == pytest.approx(748 * PS - LEAD, abs=0.05 * PS)
    assert split["up_end"] == pytest.approx(919 * PS - LEAD, abs=0.05 * PS)
    assert split["dn_end"] == pytest.approx(874 * PS - LEAD, abs=0.05 * PS)
    assert split["lead"] == pytest.approx(LEAD, abs=0.05 * PS)


def measure_phasor(data, begin):
    return pump.measure.fourier_phasor(data["time"], data["current"], pump.F_REF, begin, begin + 3 * pump.T_REF)


def test_the_split_refuses_a_cycle_without_its_edges():
    data = locked_waveforms(cycles=11)
    with pytest.raises(ValueError):
        pump.locked_split(data, [10, 11, 12], DELAYS, 1.2)
    data = locked_waveforms()
    data["fb"] = np.zeros_like(data["fb"])
    with pytest.raises(ValueError, match="fb"):
        pump.locked_split(data, [10, 11, 12], DELAYS, 1.2)


def test_segment_figures_add_up_to_the_ripple_through_z():
    data = locked_waveforms()
    split = pump.locked_split(data, [10, 11, 12], DELAYS, 1.2)
    z = complex(-216, -530)
    figures = pump.split_figures(split, z)
    total = sum(figures[f"segment_{name}_in_phase_uv"] for name in pump.SEGMENTS)
    assert total == pytest.approx(abs(split["phasor"] * z) * 1e6, rel=1e-9)
    assert figures["segment_up_only_ripple_uv"] == pytest.approx(abs(split["segments"]["up_only"][1] * z) * 1e6)
    assert figures["outside_up_on_charge_fc"] == pytest.approx(block_charge("up_kick") * 1e15, rel=1e-3)
    assert figures["outside_up_off_ripple_uv"] == pytest.approx(abs(block_phasor("tail", 0) * z) * 1e6, rel=2e-3)
    assert "conventional_segment_outside_ripple_uv" in pump.split_figures(split, z, "conventional_")


# the model's spur analysis

PULSES = {"up": {"tau_on": 379 * PS, "tau_off": 14 * PS}, "dn": {"tau_on": 788 * PS, "tau_off": 39 * PS}}


def known_split():
    outside = {edge: (charge * 1e-15, complex(re, im) * 1e-6) for edge, charge, re, im in (
        ("up_on", -16.0, -3.0, 1.5), ("dn_on", 8.0, 1.0, -0.5), ("up_off", 15.0, 2.0, 2.5), ("dn_off", 0.0, 0.0, 0.0))}
    return {"up_delay": 846 * PS, "dn_delay": 692 * PS, "up_end": 863 * PS, "dn_end": 818 * PS, "outside": outside}


def test_the_spur_setup_places_the_windows_as_the_analysis_does():
    setup = pump.spur_setup(377e6, 488e-6, 690e-6, 198.6 * PS, known_split(), PULSES, 1e-11, complex(-216, -530))
    # a window closes at reset + delay + stretch
    assert setup["up_stretch"] == pytest.approx((863 - 198.6 - 846) * PS)
    assert setup["dn_stretch"] == pytest.approx((818 - 198.6 - 692) * PS)
    assert (setup["tau_up_on"], setup["tau_dn_off"]) == (379 * PS, 39 * PS)
    assert (setup["z_re"], setup["z_im"]) == (-216, -530)
    assert setup["outside_up_on_charge"] == -16e-15
    assert (setup["outside_up_off_re"], setup["outside_up_off_im"]) == pytest.approx((2e-6, 2.5e-6))


def test_the_spur_file_has_every_key_once_and_round_trips():
    setup = pump.spur_setup(377e6, 488e-6, 690e-6, 198.6 * PS, known_split(), PULSES, 1e-11, complex(-216, -530))
    text = pump.spur_file_text(setup, "ratioed pump at the lock point, tt")
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        key, value = (word.strip() for word in line.split("="))
        assert key not in values
        values[key] = float(value)
    assert set(values) == set(setup)
    for key, value in setup.items():
        assert values[key] == pytest.approx(value, rel=1e-8, abs=1e-30)


def test_the_spur_file_refuses_a_bad_setup():
    good = pump.spur_setup(377e6, 488e-6, 690e-6, 198.6 * PS, known_split(), PULSES, 1e-11, complex(-216, -530))
    for change in ({"kv": math.nan}, {"extra": 1.0}):
        with pytest.raises(ValueError):
            pump.spur_file_text({**good, **change}, "bad")
    for key in ("leak", "outside_dn_on_im"):
        setup = dict(good)
        del setup[key]
        with pytest.raises(ValueError, match=key.rsplit("_", 1)[0] if key != "leak" else "leak"):
            pump.spur_file_text(setup, "bad")
    # an edge may be left out whole
    setup = {key: value for key, value in good.items() if not key.startswith("outside_dn_off")}
    assert "outside_dn_off" not in pump.spur_file_text(setup, "three edges")


def test_the_spur_output_is_read_whole():
    values = pump.parse_spur_output((CASES / "pump_spur_output.txt").read_text())
    assert values["spur_model_dbc"] == -54.2
    assert values["spur_alone_leakage_dbc"] == -200
    assert values["spur_alone_ratio_and_switching_dbc"] == -62.8
    with pytest.raises(ValueError, match="spur_alone_outside_dbc"):
        pump.parse_spur_output((CASES / "pump_spur_output_missing.txt").read_text())
    with pytest.raises(ValueError, match="line 3"):
        pump.parse_spur_output((CASES / "pump_spur_output_garbled.txt").read_text())
    with pytest.raises(ValueError, match="twice"):
        pump.parse_spur_output((CASES / "pump_spur_output.txt").read_text() + "spur_model_dbc = -50\n")
    with pytest.raises(ValueError):
        pump.parse_spur_output("")


def stub(tmp_path, text, code=0, stream=1):
    program = tmp_path / "hushspur_model"
    program.write_text(f"#!/bin/sh\ncat <<'END' >&{stream}\n{text}END\nexit {code}\n")
    program.chmod(0o755)
    return program


def test_the_spur_call_names_a_program_without_the_mode(tmp_path):
    setup = tmp_path / "setup.txt"
    setup.write_text("f_ref = 200e6\n")
    usage = "hushspur_model: unknown option or missing value: --spur\nusage: hushspur_model PARAMS [--out DIR]\n"
    with pytest.raises(pump.BenchError, match="does not accept --spur"):
        pump.spur_model(setup, stub(tmp_path, usage, 2, 2))
    with pytest.raises(pump.BenchError, match="exited with 1"):
        pump.spur_model(setup, stub(tmp_path, "hushspur_model: setup.txt: missing kv\n", 1, 2))
    with pytest.raises(pump.BenchError, match="no model binary"):
        pump.spur_model(setup, tmp_path / "absent")
    with pytest.raises(pump.BenchError, match="spur_alone_outside_dbc"):
        pump.spur_model(setup, stub(tmp_path, (CASES / "pump_spur_output_missing.txt").read_text()))
    found = pump.spur_model(setup, stub(tmp_path, (CASES / "pump_spur_output.txt").read_text()))
    assert found["spur_model_lead_ps"] == 61.3


def test_the_program_reads_the_written_file_as_its_own_case(tmp_path):
    build = Path(os.environ.get("HUSHSPUR_MODEL_BUILD", ROOT / "build" / "model"))
    done = subprocess.run(["make", "-f", "model/Makefile", f"BUILD={build}", str(build / "hushspur_model")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    case = {}
    for line in (CASES / "spur_doublet.txt").read_text().splitlines():
        line = line.split("#")[0]
        if line.strip():
            key, value = line.split("=")
            case[key.strip()] = float(value)
    written = tmp_path / "doublet.txt"
    written.write_text(pump.spur_file_text(case, "the doublet case, written again"))
    found = pump.spur_model(written, build / "hushspur_model")
    expected = pump.spur_model(CASES / "spur_doublet.txt", build / "hushspur_model")
    assert found == pytest.approx(expected, rel=1e-6)


# conventional copy of cp

def test_the_conventional_copy_scales_the_dn_output_devices_alone():
    text, counts = pump.conventional_cell((CASES / "pump_cp_netlist.spice").read_text(), 0.7)
    assert counts == {"N1": 1, "N1c": 1, "N1sw": 1}
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert text.splitlines()[0] == ".subckt cp_conventional up dn en up_test ibias out vdd vss"
    assert text.splitlines()[-1].lower().startswith(".ends")
    assert "w=0.00016128 l=0.5u ng=48 as=4.07232e-11 ad=3.70104e-11 ps=0.000245448 pd=0.000179424" in lines["X0"]
    # the continued line is scaled whole, the switch found with its source and drain swapped
    assert "ps=0.000108696 pd=0.000179424 pre_layout=0" in lines["X12"]
    assert "w=1.9992e-05" in lines["X132"]
    for name in ("X5", "X18", "X347", "X3", "Cw45"):
        assert lines[name] in (CASES / "pump_cp_netlist.spice").read_text()
    assert "sg13_lv_pmos" not in text.split("X3")[0]


def test_the_conventional_copy_refuses_a_netlist_it_cannot_read():
    netlist = (CASES / "pump_cp_netlist.spice").read_text()
    with pytest.raises(ValueError, match="N1sw"):
        pump.conventional_cell(netlist.replace("X132 vss sw_n n1s", "X132 vss sw_p n1s"), 0.7)
    with pytest.raises(ValueError, match="definitions of cp"):
        pump.conventional_cell(netlist.replace(".subckt lf ", ".subckt cp "), 0.7)
    with pytest.raises(ValueError, match="not a number"):
        pump.conventional_cell(netlist.replace("w=230.4u", "w={wn}"), 0.7)
    with pytest.raises(ValueError, match="scale"):
        pump.conventional_cell(netlist, 0.0)
    assert pump.spice_value("1.5meg") == 1.5e6
    assert pump.spice_value("230.4u") == pytest.approx(230.4e-6)
    assert pump.spice_value("2M") == pytest.approx(2e-3)
    assert pump.spice_value("5ps") is None


# lone pulse timing

def test_the_lone_pulse_gives_its_half_current_turn_off():
    t = np.linspace(0, 2e-9, 20001)
    current = pulse(t, 300e-6, 200 * PS, 1200 * PS, 20 * PS, 50 * PS)
    gate = np.where((t > 150 * PS) & (t < 1190 * PS), 0.0, 1.2)
    edge = np.where(t > 100 * PS, 1.2, 0.0)
    output = np.where((t > 120 * PS) & (t < 1100 * PS), 1.2, 0.0)
    waves = {"input": edge, "output": output, "gate": gate, "current": current}
    found = pump.pulse_timing(t, waves, "up", 300e-6, 0.0, 0.6)
    assert found["gate_to_half"] == pytest.approx(50 * PS + 20 * PS * math.log(2), abs=0.2 * PS)
    assert found["gate_off_to_half"] == pytest.approx(10 * PS + 50 * PS * math.log(2), abs=0.2 * PS)
    assert found["tau_off"] == pytest.approx(50 * PS, rel=0.01)
    with pytest.raises(pump.BenchError, match="gate"):
        pump.pulse_timing(t, {**waves, "gate": np.full_like(t, 1.2)}, "up", 300e-6, 0.0, 0.6)


def test_the_conventional_sizing_follows_a_power_law_to_equal_currents(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    bench = pump.Bench(pump.spice.Environment(header, CASES / "pump_cp_netlist.spice", tmp_path, "tt", 1.2))
    scales = []

    def point_currents(code, points, cell="cp", extra="", tag=""):
        scale = float(re.search(r"scaled by ([0-9.]+)", (tmp_path / "cp_conventional.spice").read_text())[1])
        scales.append(scale)
        idn = 690e-6 * scale ** 1.25
        return [{"vout": vout, "iup": 488e-6, "idn": idn, "leak": 1e-11} for vout in points]

    monkeypatch.setattr(bench, "point_currents", point_currents)
    found = bench.conventional_pump(38, 0.58, 488e-6, 690e-6)
    assert found["ratio"] == pytest.approx(1, abs=pump.CONVENTIONAL_TOLERANCE)
    assert found["scale"] == pytest.approx((488 / 690) ** (1 / 1.25), rel=2e-3)
    assert scales[0] == pytest.approx(488 / 690) and len(scales) == found["tries"] <= 3
    assert "cp_conventional" in found["extra"]

    # a copy whose current does not follow its width fails
    flat = [{"vout": vout, "iup": 488e-6, "idn": 600e-6, "leak": 0.0} for vout in (0.58, 0.6)]
    monkeypatch.setattr(bench, "point_currents", lambda *args, **kwargs: flat)
    with pytest.raises(pump.BenchError, match="power|tries"):
        bench.conventional_pump(38, 0.58, 488e-6, 690e-6)
