import argparse
import importlib.util
import re
from pathlib import Path

import pytest

from hushspur import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "fcount_short.py"
_spec = importlib.util.spec_from_file_location("fcount_short", BENCH)
fcount_short = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fcount_short)

VDD = 1.2


def levels_of(count, vdd=VDD, low=0.01, high=None):
    high = vdd - 0.01 if high is None else high
    return [high if count >> bit & 1 else low for bit in range(fcount_short.BITS)]


def log_of(levels, analysis_s=41.5):
    lines = [f"fcount_q{bit}_v = {level:.5e}" for bit, level in enumerate(levels)]
    if analysis_s is not None:
        lines.append(f"Total analysis time (seconds) = {analysis_s}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def env(tmp_path):
    return spice.Environment(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, "tt", VDD)


def fake_ngspice(monkeypatch, text):
    monkeypatch.setattr(fcount_short.spice, "run_ngspice", lambda *args, **kwargs: text)


# reading the outputs

def test_read_count_known_value():
    assert fcount_short.read_count(levels_of(100), VDD) == 100
    assert fcount_short.read_count(levels_of(5568), VDD) == 5568


def test_read_count_bit_order():
    assert fcount_short.read_count(levels_of(1), VDD) == 1
    assert fcount_short.read_count(levels_of(1 << 13), VDD) == 1 << 13
    assert fcount_short.read_count(levels_of(0b10), VDD) == 2
    assert fcount_short.read_count(levels_of(1 << 12), VDD) == 4096


def test_read_count_levels_against_supply():
    # 0.9 V is a one at 1.08 V and undecided at 1.26 V
    levels = levels_of(3, high=0.9)
    assert fcount_short.read_count(levels, 1.08) == 3
    with pytest.raises(fcount_short.CountError, match="q0"):
        fcount_short.read_count(levels, 1.26)


def test_read_count_undecided_bit_fails():
    levels = levels_of(100)
    levels[6] = 0.6
    with pytest.raises(fcount_short.CountError, match="q6"):
        fcount_short.read_count(levels, VDD)


def test_read_count_wrong_width_fails():
    with pytest.raises(fcount_short.CountError):
        fcount_short.read_count(levels_of(100)[:-1], VDD)
    with pytest.raises(fcount_short.CountError):
        fcount_short.read_count(levels_of(100) + [0.0], VDD)


# the deck

def test_deck_gate_length_and_read_time(env):
    text = fcount_short.deck(env, 100, 1.45e9)
    gate = re.search(r"^vgate .*pwl\(([^)]*)\)", text, re.MULTILINE)[1].split()
    t_open, t_close = float(gate[2]), float(gate[6])
    assert t_close - t_open == pytest.approx(100 / 1.45e9, rel=1e-9)
    reads = [float(value) for value in re.findall(r"find v\(q\d+\) at=(\S+)", text)]
    assert reads == [pytest.approx(t_close + fcount_short.READ_AFTER_S, rel=1e-9)] * fcount_short.BITS
    assert len(re.findall(r"^meas tran level_q(\d+) ", text, re.MULTILINE)) == fcount_short.BITS
    # the gate opens after the clear is released
    assert t_open > fcount_short.CLEAR_RELEASE_S + 2 / 1.45e9


def test_deck_outputs_in_port_order(env):
    text = fcount_short.deck(env, 100, 1.45e9)
    line = re.search(r"^xfcount .*$", text, re.MULTILINE)[0].split()
    assert line[4:18] == [f"q{bit}" for bit in range(13, -1, -1)]


# the run

def test_short_count_reads_the_log(monkeypatch, env):
    fake_ngspice(monkeypatch, log_of(levels_of(101)))
    figures = fcount_short.short_count(env)
    assert figures["fcount_short_expected"] == 100
    assert figures["fcount_short_read"] == 101
    assert figures["fcount_short_error"] == 1
    assert figures["fcount_short_analysis_s"] == 41.5


def test_short_count_missing_bit_fails(monkeypatch, env):
    text = "\n".join(line for line in log_of(levels_of(100)).splitlines() if not line.startswith("fcount_q9_"))
    fake_ngspice(monkeypatch, text)
    with pytest.raises(fcount_short.CountError, match="q9"):
        fcount_short.short_count(env)


def test_short_count_garbled_level_fails(monkeypatch, env):
    fake_ngspice(monkeypatch, log_of(levels_of(100)).replace("fcount_q3_v = ", "fcount_q3_v = x"))
    with pytest.raises(fcount_short.CountError, match="q3"):
        fcount_short.short_count(env)


def test_short_count_without_analysis_time_fails(monkeypatch, env):
    fake_ngspice(monkeypatch, log_of(levels_of(100), analysis_s=None))
    with pytest.raises(fcount_short.CountError, match="analysis time"):
        fcount_short.short_count(env)


def test_short_count_failed_run_raises(monkeypatch, env):
    def failing(*args, **kwargs):
        raise spice.NgspiceError("ngspice exited with code 1")
    monkeypatch.setattr(fcount_short.spice, "run_ngspice", failing)
    with pytest.raises(spice.NgspiceError):
        fcount_short.short_count(env)


def test_main_needs_a_run_folder(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError):
        fcount_short.main([])


def test_main_exit_status(monkeypatch, env):
    monkeypatch.setattr(fcount_short.spice, "environment", lambda args: env)
    fake_ngspice(monkeypatch, log_of(levels_of(100)))
    assert fcount_short.main(["--run", str(env.workdir)]) == 0
    fake_ngspice(monkeypatch, log_of(levels_of(99)))
    assert fcount_short.main(["--run", str(env.workdir)]) == 1
