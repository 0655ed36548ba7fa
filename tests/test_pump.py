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


def test_gain_is_a_share_of_iup_with_its_sign():
    span = 40 * PS
    assert pump.incremental_gain(-6e-15, 6e-15, span, 300e-6) == pytest.approx(1.0)
    assert pump.incremental_gain(-3e-15, 3e-15, span, 300e-6) == pytest.approx(0.5)
    assert pump.incremental_gain(6e-15, -6e-15, span, 300e-6) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        pump.incremental_gain(-6e-15, 6e-15, 0.0, 300e-6)


# trim code and log parsing

def test_trim_code_holds_icp_times_kvco():
    assert pump.trim_code(300e6) == 24
    assert pump.trim_code(600e6) == 12
    assert pump.trim_code(150e6) == 48
    assert pump.trim_code(80e6) == 63
    assert pump.trim_code(2e9) == 8
    with pytest.raises(ValueError):
        pump.trim_code(-300e6)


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
