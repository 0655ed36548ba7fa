"""Loop model tests, through the model's test binary and its program."""

import cmath
import csv
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = Path(os.environ.get("HUSHSPUR_MODEL_BUILD", ROOT / "build" / "model"))
TYPICAL = CASES / "model_typical.txt"

BINARY_CASES = [
    "apb_helpers", "closed_loop_against_linear", "expm_known", "fcount_exact", "freqmon_scale", "jitter_bad_input", "jitter_flat", "jitter_slopes",
    "noise_sources", "noise_unbudgeted_file",
    "lock_standin", "params_garbled", "params_missing_key", "params_no_file", "params_partial_noise",
    "params_balance_count", "params_balance_descending", "params_balance_offset", "params_partial_budget", "params_partial_charge", "params_short_table", "params_typical", "phase_edges_bad_input", "phase_edges_known",
    "phase_margin_typical", "phmon_flags", "pump_gain", "pump_gain_time_domain",
    "spur_alone_typical", "spur_bad_input", "spur_fm_tone", "spur_pulse_first_order", "spur_pulse_train_rc",
    "spur_ripple_relation", "spur_time_domain", "spur_worst_sideband",
    "step_balance_shift", "step_charge_enable", "step_charge_table", "step_halved_icp", "trim_count", "trim_g0", "worst_of",
]

ROWS = ["lock_time_us", "hold_5g6_ps", "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg",
        "div_headroom_pct", "jitter_ps", "spur_model_dbc", "g0_model"]


def build(target):
    result = subprocess.run(["make", "-f", "model/Makefile", f"BUILD={BUILD}", str(BUILD / target)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return BUILD / target


@pytest.fixture(scope="session")
def test_binary():
    return build("model_test")


@pytest.fixture(scope="session")
def program():
    return build("hushspur_model")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_every_case_is_listed(test_binary):
    listed = subprocess.run([test_binary, "--list"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert sorted(listed.stdout.split()) == sorted(BINARY_CASES)


@pytest.mark.parametrize("case", BINARY_CASES)
def test_binary_case(test_binary, case):
    result = subprocess.run([test_binary, case, str(CASES)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("pass")


def test_unknown_case_fails(test_binary):
    assert subprocess.run([test_binary, "no_such_case"], cwd=ROOT, capture_output=True).returncode != 0


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_missing_key.txt", "model_short_table.txt",
                                  "model_partial_noise.txt", "model_partial_budget.txt",
                                  "model_noise_unbudgeted.txt", "model_partial_charge.txt",
                                  "model_balance_count.txt", "model_balance_descending.txt",
                                  "no_such_file.txt"])
def test_program_refuses_bad_parameters(program, name, tmp_path):
    result = subprocess.run([program, CASES / name, "--out", tmp_path], capture_output=True, text=True)
    assert result.returncode == 1
    assert "hushspur_model:" in result.stderr
    assert "lock_time_us" not in result.stdout


def test_program_refuses_bad_options(program, tmp_path):
    for arguments in (["--run-us", "fifty"], ["--colour", "blue"], ["--step", "--band", "4", "--out", "x"],
                      ["--gain-band", "4"], ["--gain-band", "4", "--gain-code", "64"],
                      ["--gain-band", "8", "--gain-code", "20"], ["--gain-band", "4", "--gain-code", "twenty"]):
        result = subprocess.run([program, TYPICAL, *arguments], capture_output=True, text=True)
        assert result.returncode == 2, arguments


def test_program_lock_mode(program, tmp_path):
    result = subprocess.run([program, TYPICAL, "--out", tmp_path, "--run-us", "30", "--gain-band", "4",
                             "--gain-code", "24"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for row in ROWS:
        assert row in found and math.isfinite(found[row]), row
    # the time-domain pump carries the set's pump_gain of 0.80 at the code asked for
    assert found["pump_gain_model_code"] == 24 and found["pump_gain_model_band"] == 4
    assert found["pump_gain_linear"] == pytest.approx(0.80)
    assert found["pump_gain_model"] == pytest.approx(0.80, rel=0.01)
    for channel in ("5g6", "5g8"):
        with open(tmp_path / f"lock_{channel}.csv") as handle:
            rows = list(csv.DictReader(handle))
        assert list(rows[0]) == ["time_s", "band", "icp_code", "vtune_v", "locked"]
        assert len(rows) > 2000
    with open(tmp_path / "phase_noise.csv") as handle:
        header = next(csv.reader(handle))
    assert header == ["offset_hz", "vco", "varactor", "cp", "ref", "div", "r2", "r3", "total"]


def test_program_step_mode(program, tmp_path):
    out = tmp_path / "step.csv"
    result = subprocess.run([program, TYPICAL, "--step", "--band", "4", "--code", "26", "--vtune", "0.63",
                             "--late", "100e-12", "--cycles", "160", "--out", out], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(out) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 161
    # the first pair is the start: reference 100 ps after the feedback edge
    assert float(rows[0]["offset_s"]) == pytest.approx(-100e-12, abs=1e-15)
    assert figures(result.stdout)["step_cycles"] == 161


# spur mode

CAUSES = ["leakage", "mismatch", "switching", "edges", "outside", "ratio_and_switching"]
SPUR_NAMES = ["spur_model_dbc", "spur_model_ripple_uv", "spur_model_lead_ps"] + [
    f"spur_alone_{cause}_dbc" for cause in CAUSES]
FLOOR = -200.0


def spur_mode(program, name):
    result = subprocess.run([program, "--spur", CASES / name], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == sorted(SPUR_NAMES)
    return found


def case_values(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


class Pump:
    """A case file's pump, with the closed forms of its pulses."""

    def __init__(self, name):
        self.v = case_values(name)
        self.period = 1 / self.v["f_ref"]
        self.omega = 2 * math.pi / self.period
        self.z = complex(self.v["z_re"], self.v["z_im"])

    def rectangle(self, start, end):
        """f_ref phasor (2/T) integral of exp(-j w t) over [start, end] of 1 A."""
        return 2 / self.period * (cmath.exp(-1j * self.omega * start) - cmath.exp(-1j * self.omega * end)) / (
            1j * self.omega)

    def fall(self, at, tau):
        """f_ref phasor of 1 A falling with tau from at."""
        return 2 / self.period * tau * cmath.exp(-1j * self.omega * at) / (1 + 1j * self.omega * tau)

    def outside(self, edge):
        return complex(self.v[f"outside_{edge}_re"], self.v[f"outside_{edge}_im"])

    def dbc(self, phasor):
        return 20 * math.log10(self.v["kv"] * abs(self.z * phasor) / (2 * self.v["f_ref"]))


def only(found, cause):
    """The model's figure is the cause alone, and every other cause gives the floor."""
    for other in CAUSES:
        expected = found["spur_model_dbc"] if other == cause else FLOOR
        assert found[f"spur_alone_{other}_dbc"] == pytest.approx(expected, abs=1e-4), other


def test_spur_ideal_pump_gives_the_floor(program):
    found = spur_mode(program, "spur_ideal.txt")
    assert found["spur_model_dbc"] == FLOOR
    assert found["spur_model_ripple_uv"] == 0 and found["spur_model_lead_ps"] == 0
    for cause in CAUSES:
        assert found[f"spur_alone_{cause}_dbc"] == FLOOR


@pytest.mark.parametrize("name", ["spur_leak_charging.txt", "spur_leak_discharging.txt"])
def test_spur_leakage_sawtooth(program, name):
    # Leakage charges leak T a cycle, and the sources take it back in a pulse of leak T / Iup at the
    # reference edge: the feedback leads when the leakage charges the filter. In the limit of a short
    # pulse the tuning line is a sawtooth and the current's harmonic is 2 leak, here times a sinc.
    pump = Pump(name)
    leak, iup = pump.v["leak"], pump.v["iup"]
    found = spur_mode(program, name)
    width = abs(leak) * pump.period / iup
    harmonic = 2 * abs(leak) * math.sin(pump.omega * width / 2) / (pump.omega * width / 2)
    assert found["spur_model_lead_ps"] == pytest.approx(-leak * pump.period / iup * 1e12, rel=1e-5)
    assert found["spur_model_ripple_uv"] == pytest.approx(abs(pump.z) * harmonic * 1e6, rel=1e-5)
    assert found["spur_model_ripple_uv"] == pytest.approx(abs(pump.z) * 2 * abs(leak) * 1e6, rel=1e-3)
    assert found["spur_model_dbc"] == pytest.approx(pump.dbc(harmonic), abs=1e-4)
    only(found, "leakage")


def test_spur_outside_doublet(program):
    # +39 fC at the UP turn-on, returned 0.25 ns later: 2 w q tau / T at small w tau
    charge, returned = 39e-15, 0.25e-9
    pump = Pump("spur_doublet.txt")
    phasor = 2 * charge / pump.period * (1 - cmath.exp(-1j * pump.omega * returned))
    assert pump.outside("up_on") == pytest.approx(phasor, rel=1e-9)
    found = spur_mode(program, "spur_doublet.txt")
    exact = abs(pump.z) * 4 * charge / pump.period * math.sin(pump.omega * returned / 2)
    small = abs(pump.z) * 2 * pump.omega * charge * returned / pump.period
    assert found["spur_model_ripple_uv"] == pytest.approx(exact * 1e6, rel=1e-5)
    assert found["spur_model_ripple_uv"] == pytest.approx(small * 1e6, rel=0.005)
    assert found["spur_model_lead_ps"] == 0
    only(found, "outside")


@pytest.mark.parametrize("name", ["spur_mismatch_dn_high.txt", "spur_mismatch_up_high.txt"])
def test_spur_mismatch_both_orders(program, name):
    # the larger source's window is the shorter, both end together at the reset plus the delay
    pump = Pump(name)
    iup, idn, t_pfd, delay = pump.v["iup"], pump.v["idn"], pump.v["t_pfd"], pump.v["dn_delay"]
    lead = t_pfd * (idn / iup - 1) if idn > iup else t_pfd * (1 - iup / idn)
    end = delay + max(lead, 0) + t_pfd
    phasor = iup * pump.rectangle(delay, end) - idn * pump.rectangle(delay + lead, end)
    found = spur_mode(program, name)
    assert found["spur_model_lead_ps"] == pytest.approx(lead * 1e12, rel=1e-5)
    assert (found["spur_model_lead_ps"] > 0) == (idn > iup)
    assert found["spur_model_dbc"] == pytest.approx(pump.dbc(phasor), abs=1e-4)
    assert found["spur_alone_mismatch_dbc"] == found["spur_model_dbc"]
    assert found["spur_alone_ratio_and_switching_dbc"] == found["spur_model_dbc"]
    for cause in ("leakage", "switching", "edges", "outside"):
        assert found[f"spur_alone_{cause}_dbc"] == FLOOR


def test_spur_doublet_placed_at_its_edge(program):
    # the same doublet at the UP and at the DN turn-on of a mismatched pump, 80 ps apart in lock
    spurs = {}
    for edge in ("up_on", "dn_on"):
        name = f"spur_doublet_at_{edge}.txt"
        pump = Pump(name)
        iup, idn, t_pfd, delay = pump.v["iup"], pump.v["idn"], pump.v["t_pfd"], pump.v["dn_delay"]
        lead = t_pfd * (idn / iup - 1)
        end = delay + lead + t_pfd
        pulses = iup * pump.rectangle(delay, end) - idn * pump.rectangle(delay + lead, end)
        at = delay if edge == "up_on" else delay + lead
        found = spur_mode(program, name)
        assert found["spur_model_lead_ps"] == pytest.approx(lead * 1e12, rel=1e-5)
        expected = pump.dbc(pulses + pump.outside(edge) * cmath.exp(-1j * pump.omega * at))
        assert found["spur_model_dbc"] == pytest.approx(expected, abs=1e-4)
        assert found["spur_alone_outside_dbc"] == pytest.approx(pump.dbc(pump.outside(edge)), abs=1e-4)
        assert found["spur_alone_mismatch_dbc"] == pytest.approx(pump.dbc(pulses), abs=1e-4)
        spurs[edge] = found["spur_model_dbc"]
    assert abs(spurs["up_on"] - spurs["dn_on"]) > 0.3


def test_spur_outside_charge_moves_the_lock(program):
    # 5 fC after the UP turn-off: the sources lock where they take it back, lead -q / Iup
    pump = Pump("spur_outside_charge.txt")
    charge, iup = pump.v["outside_up_off_charge"], pump.v["iup"]
    delay, t_pfd = pump.v["dn_delay"], pump.v["t_pfd"]
    lead = -charge / iup
    phasor = pump.outside("up_off") * cmath.exp(-1j * pump.omega * (delay + t_pfd)) - iup * pump.rectangle(
        delay + lead, delay)
    found = spur_mode(program, "spur_outside_charge.txt")
    assert found["spur_model_lead_ps"] == pytest.approx(lead * 1e12, rel=1e-5)
    assert found["spur_model_dbc"] == pytest.approx(pump.dbc(phasor), abs=1e-4)
    only(found, "outside")


def test_spur_measured_tail_is_not_counted_twice(program):
    # Sharp turn-on, UP falls with 40 ps and DN with 20 ps after their windows. Given as outside
    # charges at the turn-off edges, the same falls must give the same spur and lock, now as the
    # outside cause instead of the edges.
    own, measured = spur_mode(program, "spur_tail_own.txt"), spur_mode(program, "spur_tail_measured.txt")
    pump = Pump("spur_tail_own.txt")
    iup, idn, t_pfd, delay = pump.v["iup"], pump.v["idn"], pump.v["t_pfd"], pump.v["dn_delay"]
    tau_up, tau_dn = pump.v["tau_up_off"], pump.v["tau_dn_off"]
    lead = t_pfd + tau_dn - iup / idn * (t_pfd + tau_up)
    assert lead < 0
    off = delay + t_pfd
    phasor = (iup * (pump.rectangle(delay, off) + pump.fall(off, tau_up)) -
              idn * (pump.rectangle(delay + lead, off) + pump.fall(off, tau_dn)))
    for found in (own, measured):
        assert found["spur_model_lead_ps"] == pytest.approx(lead * 1e12, rel=1e-5)
        assert found["spur_model_dbc"] == pytest.approx(pump.dbc(phasor), abs=1e-4)
    only(own, "edges")
    only(measured, "outside")


@pytest.mark.parametrize("name, reason", [
    ("spur_missing_key.txt", "missing z_im"),
    ("spur_unknown_key.txt", "unknown key 'icp_code'"),
    ("spur_garbled.txt", "'iup' holds '100e-6A'"),
    ("spur_not_finite.txt", "'leak' holds 'inf'"),
    ("spur_partial_edge.txt", "without outside_dn_on_im"),
    ("spur_no_equals.txt", "not a 'key = value' line"),
    ("spur_twice.txt", "'leak' is given twice"),
    ("no_such_file.txt", "cannot open"),
])
def test_spur_mode_refuses_bad_files(program, name, reason):
    result = subprocess.run([program, "--spur", CASES / name], capture_output=True, text=True)
    assert result.returncode == 1
    assert "hushspur_model:" in result.stderr and reason in result.stderr
    assert "spur_model_dbc" not in result.stdout


def test_spur_mode_refuses_bad_command_lines(program):
    ideal = CASES / "spur_ideal.txt"
    for arguments in (["--spur"], ["--spur", ideal, TYPICAL], [TYPICAL, "--spur", ideal],
                      ["--spur", ideal, "--out", "x"], ["--spur", ideal, "--step"]):
        result = subprocess.run([program, *arguments], capture_output=True, text=True)
        assert result.returncode == 2, arguments
        assert "spur_model_dbc" not in result.stdout
