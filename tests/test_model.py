"""Loop model tests, through the model's test binary and its program."""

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
    "params_partial_budget", "params_partial_charge", "params_short_table", "params_typical", "phase_edges_bad_input", "phase_edges_known",
    "phase_margin_typical", "phmon_flags", "pump_gain", "pump_gain_time_domain",
    "spur_bad_input", "spur_fm_tone", "spur_ripple_relation", "spur_time_domain", "spur_worst_sideband",
    "step_charge_enable", "step_charge_table", "step_halved_icp", "trim_count", "trim_g0", "worst_of",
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
