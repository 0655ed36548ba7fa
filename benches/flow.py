#!/usr/bin/env python3
"""Controller logic through the stock OpenROAD flow, then the kit's KLayout DRC deck."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import flow  # noqa: E402

DESIGN = "hushspur_ctrl"
CORNERS = ("slow", "fast")
FLOW_FOLDER = Path("ihp-sg13g2") / DESIGN / "base"


class BenchError(RuntimeError):
    """A step of the bench could not run."""


def run(command, log, env=None, cwd=ROOT, allowed=(0,)):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode not in allowed:
        raise BenchError(f"{Path(command[0]).name} failed with status {result.returncode}, see {log}")
    return result.returncode


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def drc(gds, folder, cores, with_extra=False):
    """Markers of the kit's DRC deck by rule, its density rules left to the chip."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    deck = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise BenchError(f"the kit's DRC script {deck} is missing")
    if not gds.is_file():
        raise BenchError(f"the flow wrote no {gds}")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # One KLayout process for the whole main deck derives the layers once, where
    # --mp starts one for each rule table. With --mp=1 the script writes into a
    # dated folder under its working directory. The kit's extra rules
    # (sg13g2_maximal) take about 18 minutes on one core after the main deck,
    # which puts CI past its time, so `make flow-drc-extra` runs them by hand.
    extra = ["--disable_extra_rules"] if not with_extra else []
    status = run([python, str(deck), f"--path={gds}", f"--topcell={DESIGN}", "--mp=1",
                  f"--density_thr={cores}", "--no_density", *extra],
                 folder / "drc.log", cwd=folder, allowed=(0, 1))
    log = (folder / "drc.log").read_text(errors="replace")
    if "KLayout DRC run for tables 'main' completed" not in log:
        raise BenchError(f"the main deck did not finish, see {folder / 'drc.log'}")
    if with_extra and "KLayout DRC run for maximum ruleSet completed" not in log:
        raise BenchError(f"the extra rules did not finish, see {folder / 'drc.log'}")
    markers = flow.drc_markers(sorted(folder.rglob("*.lyrdb")))
    if (status == 0) != (sum(markers.values()) == 0):
        raise BenchError(f"the DRC script's status {status} disagrees with its {sum(markers.values())} markers")
    return markers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"),
                        help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "3")))
    parser.add_argument("--drc-extra", type=Path, metavar="GDS",
                        help="only the kit's whole DRC deck, extra rules included, on a routed GDS")
    args = parser.parse_args()

    folder = args.run.resolve()
    if args.drc_extra:
        try:
            markers = drc(args.drc_extra.resolve(), folder / "drc_extra", args.cores, with_extra=True)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for rule, count in sorted(markers.items()):
            print(f"drc marker {rule}: {count}")
        print(f"drc_errors_with_extra_rules = {sum(markers.values())}")
        return 0

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = child_cpu_seconds()

    try:
        env = dict(os.environ, NUM_CORES=str(args.cores))
        run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", env=env)
        results = work / "results" / FLOW_FOLDER
        reports = work / "reports" / FLOW_FOLDER
        logs = work / "logs" / FLOW_FOLDER

        setup = {corner: reports / f"6_corner_{corner}_max.rpt" for corner in CORNERS}
        hold = {corner: reports / f"6_corner_{corner}_min.rpt" for corner in CORNERS}
        for corner in CORNERS:
            print(f"setup_slack_{corner}_ns = {min(flow.path_slacks(setup[corner], 'max', corner)):.4f}")
            print(f"hold_slack_{corner}_ns = {min(flow.path_slacks(hold[corner], 'min', corner)):.4f}")
        setup_slack, setup_corner = flow.worst_slack(setup, "max")
        hold_slack, hold_corner = flow.worst_slack(hold, "min")
        violations = flow.route_violations(logs / "5_2_route.log")
        typical = flow.typical_figures(reports / "6_typical.rpt")

        markers = drc(results / "6_final.gds", folder / "drc", args.cores)
        for rule, count in sorted(markers.items()):
            print(f"drc marker {rule}: {count}")
    except (BenchError, flow.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"drc_errors = {sum(markers.values())}")
    print(f"cells = {typical['cells']}")
    print(f"area_um2 = {typical['area_um2']:.1f}")
    print(f"utilisation_pct = {typical['utilisation_pct']:.1f}")
    print(f"power_mw = {typical['power_mw']:.4f}")
    print(f"cpu_s = {child_cpu_seconds() - cpu_start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
