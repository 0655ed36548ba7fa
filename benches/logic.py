#!/usr/bin/env python3
"""Controller logic: the Icarus reset test and the logic bench around the loop model."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
CORNER_SETS = ("tt", "ss_hot", "ff_cold")
# fitted through the crossings' configuration; a missing one makes only its own cases miss
CROSSING_SETS = ("ss_cold", "ff_hot")
PARAMETER_SETS = CORNER_SETS + CROSSING_SETS

_RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)
_BENCH_LINE = re.compile(r"^(failures|cases) = (\d+)$", re.MULTILINE)
_CASE_LINE = re.compile(r"^(\S+)\s+(pass|miss)\b", re.MULTILINE)


class BenchError(RuntimeError):
    """A part of the bench could not run."""


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return result.stdout


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise BenchError("no SystemVerilog in rtl/")
    image = folder / "reset_test.vvp"
    run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *map(str, RTL), str(RESET_TEST)],
        folder, folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder, folder / "reset_test.log")
    for line in output.splitlines():
        if line.startswith("unknown output"):
            print(line)
    match = _RESET_LINE.search(output)
    if not match:
        raise BenchError("the reset test printed no reset_unknown_outputs line")
    return int(match.group(1))


def logic_bench(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    # the bench runs in its own folder, so a relative path is taken from here
    parameters = [path.resolve() for path in parameters]
    for path in parameters[:len(CORNER_SETS)]:
        if not path.is_file():
            raise BenchError(f"parameter set {path} is missing")
    binary = ROOT / "build" / "model" / "logic_bench"
    run(["make", "-f", "model/Makefile", str(binary.relative_to(ROOT))], ROOT, folder / "build.log")
    output = run([str(binary), *map(str, parameters)], folder, folder / "logic_bench.log")
    for line in output.splitlines():
        if not _BENCH_LINE.match(line):
            print(line)
    figures = dict(_BENCH_LINE.findall(output))
    if set(figures) != {"failures", "cases"}:
        raise BenchError("the logic bench did not print both failures and cases")
    return int(figures["failures"]), int(figures["cases"]), dict(_CASE_LINE.findall(output))


def misses_among(verdicts, prefix):
    """Cases whose names start with prefix and missed; no such case at all is an error."""
    chosen = {name: verdict for name, verdict in verdicts.items() if name.startswith(prefix)}
    if not chosen:
        raise BenchError(f"no case of the logic bench starts with {prefix!r}")
    return sorted(name for name, verdict in chosen.items() if verdict == "miss")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_run = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic"
    parser.add_argument("--run", type=Path, default=Path(default_run), help="run folder")
    parser.add_argument("--part", choices=("all", "reset", "bench"), default="all")
    parser.add_argument("--must-pass", metavar="PREFIX",
                        help="exit 1 if a case whose name starts with PREFIX misses (a planted fault's own check)")
    parser.add_argument("--params", type=Path, nargs=len(PARAMETER_SETS), metavar=PARAMETER_SETS,
                        default=[ROOT / "model" / "params" / f"{name}.txt" for name in PARAMETER_SETS],
                        help="parameter files of the three corners and the two crossings at each process's other end")
    arguments = parser.parse_args()

    unknown = None
    missed = []
    try:
        if arguments.part in ("all", "reset"):
            unknown = reset_test(arguments.run / "reset")
            print(f"reset_unknown_outputs = {unknown}")
        if arguments.part in ("all", "bench"):
            failures, cases, verdicts = logic_bench(arguments.run / "bench", arguments.params)
            print(f"failures = {failures}")
            print(f"cases = {cases}")
            if arguments.must_pass:
                missed = misses_among(verdicts, arguments.must_pass)
                for name in missed:
                    print(f"miss: {name}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")

    # an unknown output after reset fails the run as well as the row
    return 1 if unknown or missed else 0


if __name__ == "__main__":
    sys.exit(main())
