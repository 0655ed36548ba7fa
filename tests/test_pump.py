import math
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
