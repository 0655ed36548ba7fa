from pathlib import Path

import numpy as np
import pytest

from hushspur import power

ROOT = Path(__file__).resolve().parent.parent
T_REF = 5e-9

CELLS = """
.subckt osc vt outp outn vdd vss
.ends osc
.subckt buf a
+ y vdd vss
.ends buf
.subckt nosupply a y vss
.ends nosupply
"""

CORE = """* two blocks and a wire load
.subckt pll_core vt lo vdd vss
xosc vt outp outn vdd vss osc
xbuf outp
+ lo vdd vss buf
cwire_outp outp vss 30f
.ends pll_core
"""


def uneven_grid(stop, step=3e-12, seed=1):
    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(0.2, 1.8, int(stop / step)) * step)
    return np.concatenate([[0.0], grid[grid < stop], [stop]])


# supply split

def test_every_block_gets_its_own_supply_net():
    text, blocks = power.split_supplies(CORE, power.subckt_ports(CELLS))
    assert blocks == ["osc", "buf"]
    lines = text.splitlines()
    assert lines[0] == ".subckt pll_core_split vt lo vdd_osc vdd_buf vss"
    assert "xosc vt outp outn vdd_osc vss osc" in lines
    assert "xbuf outp lo vdd_buf vss buf" in lines
    assert "cwire_outp outp vss 30f" in lines
    assert lines[-1] == ".ends pll_core_split"
    assert " vdd " not in f" {text} "


def test_the_real_core_meters_every_block():
    cells = {}
    for path in (ROOT / "analog").glob("*.spice"):
        cells.update(power.subckt_ports(path.read_text()))
    text, blocks = power.split_supplies((ROOT / "analog" / "pll_core.spice").read_text(), cells)
    assert sorted(blocks) == sorted(["refbuf", "refdiv2", "pfd", "cp", "lf", "vco", "lobuf", "presc",
                                     "counters", "fcount", "bias", "phmon"])
    for block in blocks:
        assert f" vdd_{block} " in text


@pytest.mark.parametrize("core, message", [
    (CORE.replace("cwire_outp outp vss 30f", "cdecouple vdd vss 1p"), "outside every block"),
    (CORE.replace("xosc vt outp outn vdd vss osc", "xosc vt outp outn vss vss osc"), "does not feed"),
    (CORE.replace("xosc vt outp outn vdd vss osc", "xosc vdd outp outn vdd vss osc"), "does not feed"),
    (CORE.replace("xosc vt outp outn vdd vss osc", "xosc vt outp vdd vss osc"), "nodes where"),
    (CORE.replace("osc\nxbuf", "pll\nxbuf"), "does not define"),
    (CORE.replace("cwire_outp outp vss 30f", "xns outp lo vss nosupply"), "no port named vdd"),
    (CORE.replace(".ends pll_core", ""), "no .ends"),
    (CORE.replace("pll_core vt", "core vt"), "0 definitions"),
    (CORE.replace("vt lo vdd vss", "vt lo vss"), "0 ports named vdd"),
    (CORE.replace("xbuf outp", "xosc outp"), "own"),
    ("+ vt\n" + CORE, "continuation"),
])
def test_a_garbled_core_is_refused(core, message):
    with pytest.raises(ValueError, match=message):
        power.split_supplies(core, power.subckt_ports(CELLS))


# mean power over a window

def test_constant_current_gives_vdd_times_current():
    time = uneven_grid(30e-9)
    watts = power.mean_power(time, np.full(time.size, 2e-3), 1.2, 5e-9, 30e-9)
    assert watts == pytest.approx(2.4e-3, rel=1e-12)


def test_ripple_over_whole_cycles_averages_out_and_the_sign_follows_the_current():
    time = uneven_grid(40e-9)
    current = 5e-3 + 3e-3 * np.sin(2 * np.pi * time / T_REF)
    assert power.mean_power(time, current, 1.14, 10e-9, 35e-9) == pytest.approx(5.7e-3, rel=1e-5)
    assert power.mean_power(time, -current, 1.14, 10e-9, 35e-9) == pytest.approx(-5.7e-3, rel=1e-5)


def test_dense_samples_inside_a_pulse_carry_no_extra_weight():
    # 1 mA pulses of 1 ns in every 5 ns cycle, sampled ten times as densely inside the pulse
    coarse = np.arange(0, 25e-9 + 1e-15, 50e-12)
    fine = np.concatenate([np.arange(k * T_REF, k * T_REF + 1e-9, 5e-12) for k in range(5)])
    time = np.union1d(coarse, fine)
    phase = np.mod(time, T_REF)
    current = np.interp(phase, [0, 1e-12, 1e-9 - 1e-12, 1e-9, T_REF], [0, 1e-3, 1e-3, 0, 0])
    assert power.mean_power(time, current, 1.2, 0.0, 25e-9) == pytest.approx(1.2 * 0.2e-3, rel=1e-2)
    assert np.mean(current) * 1.2 > 1.5 * 1.2 * 0.2e-3


def test_the_window_edges_fall_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, 1e-3, 2e-3, 3e-3])
    assert power.mean_power(time, current, 1.0, 0.5e-9, 2.5e-9) == pytest.approx(1.5e-3, rel=1e-12)


def test_block_powers_keep_each_block_apart():
    time = uneven_grid(20e-9)
    currents = {"vco": np.full(time.size, 4e-3), "cp": np.full(time.size, 0.5e-3)}
    watts = power.block_powers(time, currents, 1.2, 5e-9, 20e-9)
    assert watts["vco"] == pytest.approx(4.8e-3, rel=1e-12)
    assert watts["cp"] == pytest.approx(0.6e-3, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t, i: (t, i[:-1]), "one length"),
    (lambda t, i: (t[:1], i[:1]), "two samples"),
    (lambda t, i: (t, np.where(np.arange(i.size) == 7, np.nan, i)), "NaN"),
    (lambda t, i: (t[::-1], i), "monotonic"),
    (lambda t, i: (t, np.stack([i, i])), "one-dimensional"),
])
def test_a_garbled_current_is_refused(change, message):
    time = uneven_grid(10e-9)
    bad_time, bad_current = change(time, np.full(time.size, 1e-3))
    with pytest.raises(ValueError, match=message):
        power.mean_power(bad_time, bad_current, 1.2, 1e-9, 9e-9)


@pytest.mark.parametrize("vdd, start, stop", [
    (1.2, 2e-9, 12e-9), (1.2, -1e-9, 5e-9), (1.2, 6e-9, 4e-9), (0.0, 1e-9, 9e-9), (float("nan"), 1e-9, 9e-9),
])
def test_a_window_outside_the_run_or_a_bad_supply_is_refused(vdd, start, stop):
    time = uneven_grid(10e-9)
    with pytest.raises(ValueError):
        power.mean_power(time, np.full(time.size, 1e-3), vdd, start, stop)


def test_no_blocks_is_refused():
    with pytest.raises(ValueError, match="no block"):
        power.block_powers(uneven_grid(10e-9), {}, 1.2, 1e-9, 9e-9)


# sum against the supply

def test_match_in_both_orders():
    assert power.match_pct(17.0e-3, 17.5e-3) == pytest.approx(-100 * 0.5 / 17.5)
    assert power.match_pct(17.5e-3, 17.0e-3) == pytest.approx(100 * 0.5 / 17.0)
    with pytest.raises(ValueError):
        power.match_pct(17.0e-3, 0.0)
    with pytest.raises(ValueError):
        power.match_pct(float("nan"), 17.5e-3)


# the bench's deck

def test_the_bench_deck_meters_every_block_once(tmp_path):
    import sys
    import types
    sys.path.insert(0, str(ROOT / "benches"))
    import power as power_bench

    cells = {}
    for path in (ROOT / "analog").glob("*.spice"):
        cells.update(power.subckt_ports(path.read_text()))
    text, blocks = power.split_supplies((ROOT / "analog" / "pll_core.spice").read_text(), cells)
    split = tmp_path / "pll_core_split.spice"
    split.write_text(text)
    env = types.SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "netlist.spice")
    deck = power_bench.split_deck(env, split, blocks, {"band": 4, "vlock": 0.57}, 17, 6.6e-9, 60e-9)

    lines = deck.splitlines()
    for block in blocks:
        assert lines.count(f"vsupply_{block} vdd vdd_{block} 0") == 1
        assert f"i(vsupply_{block})" in deck
    core = next(line for line in lines if line.startswith("xcore "))
    pins = core.split()[1:-1]
    assert core.split()[-1] == "pll_core_split"
    assert len(pins) == len(power.subckt_ports(text)["pll_core_split"])
    assert [pin for pin in pins if pin.startswith("vdd")] == [f"vdd_{block}" for block in blocks]
    assert pins[-1] == "0"
