import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

MISSING_SET_OUTPUT = (CASES / "logic_bench_missing_set.txt").read_text()


def parameter_files(folder, missing=()):
    paths = []
    for name in logic.PARAMETER_SETS:
        path = folder / f"{name}.txt"
        if name not in missing:
            path.write_text(f"corner {name}\n")
        paths.append(path)
    return paths


def fake_bench(monkeypatch, output):
    commands = []

    def run(command, cwd, log):
        commands.append(command)
        return output if Path(command[0]).name == "logic_bench" else ""

    monkeypatch.setattr(logic, "run", run)
    return commands


# parameter sets

def test_sets_of_both_ends_of_each_process():
    assert logic.PARAMETER_SETS == ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")


def test_missing_corner_set_stops_the_bench(tmp_path, monkeypatch):
    commands = fake_bench(monkeypatch, MISSING_SET_OUTPUT)
    with pytest.raises(logic.BenchError, match="ss_hot.txt is missing"):
        logic.logic_bench(tmp_path / "bench", parameter_files(tmp_path, missing=("ss_hot",)))
    assert commands == []


def test_missing_crossing_set_is_left_to_its_cases(tmp_path, monkeypatch):
    paths = parameter_files(tmp_path, missing=("ss_cold",))
    commands = fake_bench(monkeypatch, MISSING_SET_OUTPUT)
    failures, cases, verdicts = logic.logic_bench(tmp_path / "bench", paths)
    assert commands[-1][1:] == [str(path.resolve()) for path in paths]
    assert (failures, cases) == (7, 14)
    assert verdicts["trim_ss_cold_run_hot_5g8"] == "miss"
    assert verdicts["trim_ff_cold_run_hot_5g8"] == "pass"


def test_bench_without_its_totals_is_an_error(tmp_path, monkeypatch):
    fake_bench(monkeypatch, MISSING_SET_OUTPUT.replace("cases = 14\n", ""))
    with pytest.raises(logic.BenchError, match="both failures and cases"):
        logic.logic_bench(tmp_path / "bench", parameter_files(tmp_path))


# misses of a group of cases

def test_misses_among_the_temperature_cases():
    verdicts = dict(logic._CASE_LINE.findall(MISSING_SET_OUTPUT))
    assert logic.misses_among(verdicts, "trim_ss_") == [
        "trim_ss_cold_run_hot_5g6", "trim_ss_cold_run_hot_5g8", "trim_ss_hot_run_cold_5g6",
        "trim_ss_hot_run_cold_5g8", "trim_ss_hot_run_ff_cold_5g8"]
    assert logic.misses_among(verdicts, "trim_ff_cold_run_hot") == []
    with pytest.raises(logic.BenchError):
        logic.misses_among(verdicts, "band_gap")
