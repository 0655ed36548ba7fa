"""The results tables, written from a small hand-written run of two configurations at one commit."""

import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

# a fixed author and date, so that the case's commit is the same on every machine
GIT_ENV = {
    "GIT_AUTHOR_NAME": "case", "GIT_AUTHOR_EMAIL": "case@example.com", "GIT_AUTHOR_DATE": "2000-01-01T00:00:00Z",
    "GIT_COMMITTER_NAME": "case", "GIT_COMMITTER_EMAIL": "case@example.com",
    "GIT_COMMITTER_DATE": "2000-01-01T00:00:00Z", "GIT_CONFIG_GLOBAL": os.devnull, "GIT_CONFIG_SYSTEM": os.devnull,
}


def git(repo, *args):
    done = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True,
                          env={**os.environ, **GIT_ENV})
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def commit_all(repo, message):
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", message)
    return git(repo, "rev-parse", "--short=7", "HEAD")


@pytest.fixture
def case(tmp_path, monkeypatch):
    """The case's repository committed, with the run under build/signoff, as CI leaves it."""
    if shutil.which("git") is None:
        pytest.fail("git is needed to commit the case's repository")
    repo = tmp_path / "repo"
    shutil.copytree(CASE / "repo", repo)
    git(repo, "init", "-q")
    commit = commit_all(repo, "case")
    shutil.copytree(CASE / "run", repo / "build" / "signoff")
    monkeypatch.chdir(repo)
    return repo, commit


def write(repo, commit, *extra):
    return results.main(["--run", "build/signoff", "--commit", commit, "--repo", str(repo), *extra])


def expected(name, commit):
    return (CASE / "expected" / name).read_text().replace("{commit}", commit)


def errors(capsys):
    return capsys.readouterr().err


def untouched(repo):
    for name in ("README.md", "doc/datasheet.rst"):
        assert (repo / name).read_text() == (CASE / "repo" / name).read_text(), f"{name} was written"


# the known tables

def test_known_tables(case, capsys):
    repo, commit = case
    assert write(repo, commit) == 0, errors(capsys)
    assert (repo / "README.md").read_text() == expected("README.md", commit)
    assert (repo / "doc" / "datasheet.rst").read_text() == expected("datasheet.rst", commit)


def test_written_twice_is_the_same(case, capsys):
    repo, commit = case
    assert write(repo, commit) == 0, errors(capsys)
    first = (repo / "README.md").read_text()
    assert write(repo, commit) == 0, errors(capsys)
    assert (repo / "README.md").read_text() == first


def test_print_writes_nothing(case, capsys):
    repo, commit = case
    assert write(repo, commit, "--print") == 0
    out = capsys.readouterr().out
    assert "| Reference spur (`spur`) | ≤ −45 dBc | −55.07 | −50.6 | −54.9 | extracted | met |" in out
    untouched(repo)


def test_statuses(case, capsys):
    repo, commit = case
    assert write(repo, commit) == 0, errors(capsys)
    text = (repo / "README.md").read_text()
    assert "| 6.37 | 17.8 | −13.1 | extracted | open at ff_cold |" in text
    assert "| 1.3 |  |  | model | stretch, not met at tt |" in text
    assert "| 2 |  |  | model | open at tt |" in text
    assert "−55.2 to −53.8 (3 samples)" in text


def test_samples_range_in_either_order(case, capsys):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    samples = [index for index, line in enumerate(lines) if line.startswith("spur_mismatch,")]
    ordered = [lines[index] for index in samples]
    for index, line in zip(samples, reversed(ordered)):
        lines[index] = line
    values.write_text("\n".join(lines) + "\n")
    assert write(repo, commit) == 0, errors(capsys)
    assert "−55.2 to −53.8 (3 samples)" in (repo / "README.md").read_text()


def test_sample_that_misses(case, capsys):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("spur_mismatch,tt/2,-53.8,", "spur_mismatch,tt/2,-44.0,"))
    table = repo / "build" / "signoff" / "hushspur" / "spec" / "table.md"
    table.write_text(table.read_text().replace("at most -45 | -53.8 | dBc | tt/2 | -55.2 | -53.8 | met on the schematic",
                                               "at most -45 | -44 | dBc | tt/2 | -55.2 | -44 | not met"))
    assert write(repo, commit) == 0, errors(capsys)
    assert "| −55.2 to −44 (3 samples) |  |  | extracted | not met at tt samples |" in (repo / "README.md").read_text()


# what must fail

def test_missing_figure(case, capsys):
    repo, commit = case
    log = repo / "build" / "signoff" / "hushspur" / "spec" / "pump" / "ss_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("t_inv_ps")))
    assert write(repo, commit) == 1
    assert "bench pump printed no t_inv_ps at ss_hot" in errors(capsys)
    untouched(repo)


def test_missing_row_value(case, capsys):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("lock_time,ss_hot,16.05,us,schematic\n", ""))
    assert write(repo, commit) == 1
    assert "row lock_time has no value at ss_hot" in errors(capsys)
    untouched(repo)


def test_missing_bench_log(case, capsys):
    repo, commit = case
    shutil.rmtree(repo / "build" / "signoff" / "hushspur" / "spec" / "vco" / "ff_cold")
    assert write(repo, commit) == 1
    assert "bench vco has no log at ff_cold" in errors(capsys)
    untouched(repo)


def test_missing_configuration(case, capsys):
    repo, commit = case
    shutil.rmtree(repo / "build" / "signoff" / "pfd_cp")
    assert write(repo, commit) == 1
    assert "pfd_cp" in errors(capsys)
    untouched(repo)


@pytest.mark.parametrize("old, new, message", [
    ("spur,ss_hot,-50.6,dBc", "spur,ss_hot,-50.6x,dBc", "is not a number"),
    ("spur,ss_hot,-50.6,dBc,schematic", "spur,ss_hot,-50.6,dBc", "has 4 fields"),
    ("row,where,value,unit,netlist", "row,where,value", "does not begin with"),
    ("lock_time,tt,16.05,us", "lock_time,tt,16.05,ms", "in 'ms'"),
    ("jitter,tt,1.3", "jitter_total,tt,1.3", "names row 'jitter_total'"),
    ("lock_time,ss_hot,16.05", "lock_time,tt,16.05", "holds row lock_time at tt twice"),
    ("pump_ratio,ff_cold,4.94", "pump_ratio,ff_hot,4.94", "is not held at 'ff_hot'"),
    ("spur,tt,-55.074", "spur,tt,nan", "is not a number"),
])
def test_garbled_values(case, capsys, old, new, message):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    text = values.read_text()
    assert old in text
    values.write_text(text.replace(old, new, 1))
    assert write(repo, commit) == 1
    assert message in errors(capsys)
    untouched(repo)


def test_garbled_table(case, capsys):
    repo, commit = case
    table = repo / "build" / "signoff" / "hushspur" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Row | Limit |", "| Row | Bound |"))
    assert write(repo, commit) == 1
    assert "spec/table.md does not begin with" in errors(capsys)
    untouched(repo)


def test_table_against_values(case, capsys):
    repo, commit = case
    table = repo / "build" / "signoff" / "hushspur" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| ps | ff_cold | -13.1 | 17.8 | open |",
                                               "| ps | ff_cold | -13.1 | 17.8 | met on the schematic |"))
    assert write(repo, commit) == 1
    assert "says row pump_centred is 'met on the schematic'" in errors(capsys)


def test_values_against_log(case, capsys):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("spur,ss_hot,-50.6,", "spur,ss_hot,-51.6,"))
    assert write(repo, commit) == 1
    assert "row spur at ss_hot is -51.6 in spec/values.csv but its bench printed spur_dbc = -50.6" in errors(capsys)


def test_figure_without_a_number(case, capsys):
    repo, commit = case
    log = repo / "build" / "signoff" / "hushspur" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("pump_gain_fit = 0.562", "pump_gain_fit = failed"))
    assert write(repo, commit) == 1
    assert "bench model printed pump_gain_fit at tt without a number" in errors(capsys)


def test_figure_printed_twice(case, capsys):
    repo, commit = case
    log = repo / "build" / "signoff" / "hushspur" / "spec" / "vco" / "tt" / "run.log"
    log.write_text(log.read_text() + "kvco_mhz_v = 400.1\n")
    assert write(repo, commit) == 1
    assert "bench vco printed kvco_mhz_v at tt with 2 different values" in errors(capsys)


def test_wrong_sample_count(case, capsys):
    repo, commit = case
    values = repo / "build" / "signoff" / "hushspur" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("spur_mismatch,tt/3,-54.6,dBc,schematic\n", ""))
    assert write(repo, commit) == 1
    assert "row spur_mismatch has 2 samples, not 3" in errors(capsys)


# one commit

def test_file_changed_after_the_run(case, capsys):
    repo, commit = case
    (repo / "analog" / "cp.spice").write_text("* cp of the test case, changed\n")
    later = commit_all(repo, "cp changed")
    assert write(repo, later) == 1
    assert f"the run read analog/cp.spice unlike the one of commit {later}" in errors(capsys)
    untouched_readme = (CASE / "repo" / "README.md").read_text()
    assert (repo / "README.md").read_text() == untouched_readme
    assert write(repo, commit) == 0, errors(capsys)


def test_built_files_differ_between_configurations(case, capsys):
    repo, commit = case
    path = repo / "build" / "signoff" / "pfd_cp" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["build/extracted/merged/cp.spice"] = "0" * 64
    path.write_text(json.dumps(report))
    assert write(repo, commit) == 1
    assert "the runs of hushspur and pfd_cp read different build/extracted/merged/cp.spice" in errors(capsys)


def test_other_signoff_version(case, capsys):
    repo, commit = case
    path = repo / "build" / "signoff" / "pfd_cp" / "report.json"
    report = json.loads(path.read_text())
    report["version"] = "1.5a"
    path.write_text(json.dumps(report))
    assert write(repo, commit) == 1
    assert "different versions of signoff" in errors(capsys)


def test_benches_in_other_folders(case, capsys):
    repo, commit = case
    command = repo / "build" / "signoff" / "hushspur" / "spec" / "model" / "ss_hot" / "command.log.cmd"
    command.write_text("cd /elsewhere && bash -e -o pipefail -c 'python3 benches/model.py'\n")
    assert write(repo, commit) == 1
    assert "the benches ran in different project folders" in errors(capsys)


def test_partial_run(case, capsys):
    repo, commit = case
    path = repo / "build" / "signoff" / "hushspur" / "report.json"
    report = json.loads(path.read_text())
    report["not_run"] = ["faults"]
    report["verdict"] = "PARTIAL"
    path.write_text(json.dumps(report))
    assert write(repo, commit) == 1
    assert "not a whole run" in errors(capsys)


def test_sim_folder_is_no_whole_run(case, capsys):
    repo, commit = case
    (repo / "build" / "signoff" / "hushspur" / "report.json").unlink()
    assert write(repo, commit) == 1
    assert "hushspur: no report.json" in errors(capsys)
    untouched(repo)


def test_garbled_report(case, capsys):
    repo, commit = case
    (repo / "build" / "signoff" / "pfd_cp" / "report.json").write_text('{"name": "pfd_cp", "checks": ')
    assert write(repo, commit) == 1
    assert "report.json cannot be read" in errors(capsys)


def test_unknown_commit(case, capsys):
    repo, _ = case
    assert write(repo, "0123456789abcdef") == 1
    assert "rev-parse" in errors(capsys)


# the files

def test_missing_block(case, capsys):
    repo, commit = case
    readme = repo / "README.md"
    readme.write_text(readme.read_text().replace("<!-- begin generated signoff (doc/results.py) -->\n", ""))
    assert write(repo, commit) == 1
    assert "README.md holds the generated block signoff 0 times" in errors(capsys)


def test_unknown_block(case, capsys):
    repo, commit = case
    readme = repo / "README.md"
    readme.write_text(readme.read_text() + "\n<!-- begin generated power (doc/results.py) -->\n"
                      "<!-- end generated power -->\n")
    assert write(repo, commit) == 1
    assert "generated block power that nothing writes" in errors(capsys)


# pieces

@pytest.mark.parametrize("value, text", [
    (-55.074, "−55.07"), (4.44349, "4.443"), (0.0764602, "0.07646"), (2829.1, "2,829"), (14752.7172, "14,753"),
    (38.0, "38"), (0.0, "0"), (1.2e-5, "1.200e−05"),
])
def test_number(value, text):
    assert results.number(value) == text


def test_pending_keys_match_rows():
    row = results.Row(config="hushspur", name="pump_centred", bench="pump", quantity="x", low=0, high=None,
                      unit="ps", about="", corners=["tt"], samples=0, stretch=False)
    assert results.row_is_pending(row, ["hushspur:spec:pump_centred"])
    assert results.row_is_pending(row, ["hushspur:spec:pump_*"])
    assert results.row_is_pending(row, ["hushspur:spec"])
    assert results.row_is_pending(row, ["hushspur:spec:pump_centred/schematic"])
    assert not results.row_is_pending(row, ["pfd_cp:spec:pump_centred"])
    assert not results.row_is_pending(row, ["hushspur:faults:pump_centred"])
    assert not results.row_is_pending(row, ["pump_centred"])


def test_project_files_hold_every_block():
    problems = results.Problems()
    for target, names in results.BLOCKS.items():
        text = (ROOT / target).read_text()
        results.replace_blocks(target, text, {name: "table" for name in names}, problems)
    assert not problems, problems.messages


@pytest.mark.parametrize("run, shown", [
    ("build/signoff", "build/signoff"), ("/somewhere/clone/build/signoff", "build/signoff"),
    ("/somewhere/runs", "DIR"), ("../runs", "DIR"), ("runs/ci", "runs/ci"),
])
def test_run_is_never_quoted_as_a_folder_of_this_machine(run, shown):
    assert results.run_shown(Path(run)) == shown
