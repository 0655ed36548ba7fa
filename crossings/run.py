#!/usr/bin/env python3
"""Each block's shortest bench at the four crossings, then the summary table."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("ss_cold", "ff_hot", "ss_bcs", "ff_wcs")


class Bench:
    def __init__(self, label, config, name, blocks, log, figures, cores=1):
        self.label = label
        self.cores = cores
        self.config = config
        self.name = name
        self.blocks = blocks
        self.log = log
        self.figures = figures


# Figures to tabulate, each with the row that judges it (signoff's verdict), the block's budget or
# a sign that it works, which we hold it to here, or None where the figure is only recorded.
def at_most(bound):
    return (f"budget <= {bound:g}", lambda value: value <= bound)


def at_least(bound):
    return (f"budget >= {bound:g}", lambda value: value >= bound)


def equal(target):
    return (f"works: = {target:g}", lambda value: value == target)


def found():
    # phmon prints an edge of 1 s when its flag never changes
    return ("works: edge found", lambda value: value < 1e11)


def within(low, high):
    return (f"budget {low:g} to {high:g}", lambda value: low <= value <= high)


ROW = "row"

# Longest first, so that the runs pack into the cores. The pump bench runs two decks at once.
BENCHES = (
    Bench("pump", "crossings/hushspur.toml", "pump",
          ("refbuf", "pfd", "cp", "lf", "bias", "vco", "presc", "lobuf"), "command.log", (
              ("spur_dbc", ROW), ("ratio_error_pct", ROW), ("t_inv_ps", None), ("t_pfd_ps", None),
              ("ratio_target", None), ("pump_gain", None), ("lock_offset_ps", None),
              ("width_difference_ps", None), ("band", None), ("vtune_lock_v", None),
              ("kv_mhz_v", None), ("trim_code", None), ("icp_r2_v", None), ("cpu_s", None)),
          cores=2),
    Bench("lock_window", "crossings/hushspur.toml", "lock_window",
          ("refbuf", "pfd", "cp", "lf", "bias", "vco", "presc", "lobuf", "phmon"), "command.log", (
              ("margin_ps", ROW), ("edge_lock_early_ps", None), ("edge_lock_late_ps", None),
              ("balance_width_difference_ps_low", None), ("balance_width_difference_ps_top", None),
              ("flagged_points", None), ("cpu_s", None)),
          cores=2),
    Bench("vco", "crossings/hushspur.toml", "vco", ("vco", "presc", "lobuf"), "run.log", (
        ("f_low_ghz", ROW), ("f_high_ghz", ROW), ("overlap_min", ROW), ("kvco_mhz_v", None),
        ("band_5g8", None), ("vtune_5g8_v", None), ("band_5g6", None), ("vtune_5g6_v", None),
        ("cport_mid_pf", None), ("vco_power_mw", at_most(5)), ("lobuf_power_mw", at_most(9)),
        ("lobuf_duty_pct", within(45, 55)))),
    Bench("phmon", "crossings/hushspur.toml", "phmon", ("refbuf", "pfd", "cp", "phmon"), "run.log", (
        ("t_inv_ps", None), ("mon_lo_ps", found()), ("mon_hi_ps", found()),
        ("lock_lo_ps", found()), ("lock_hi_ps", found()), ("phmon_centre_error_ps", None),
        ("phmon_power_mw", at_most(0.4)))),
    Bench("divider", "crossings/hushspur.toml", "divider", ("presc", "counters", "pfd"), "run.log", (
        ("n_s0", equal(28)), ("n_s1", equal(29)), ("f_max_ghz", at_least(7.0)),
        ("mc_loop_ps", at_most(300)), ("presc_power_mw", at_most(7)),
        ("counters_power_mw", at_most(2)), ("fb_duty", None), ("fb_rise_ps", None))),
    Bench("refbuf", "crossings/hushspur.toml", "refbuf", ("refbuf", "refdiv2", "pfd"), "run.log", (
        ("ref_rise_ps", None), ("ref_fall_ps", None), ("refbuf_delay_ps", None),
        ("refbuf_power_mw", at_most(0.3)), ("clk100_mhz", within(99.9, 100.1)),
        ("clk100_duty_pct", None), ("refdiv2_power_mw", at_most(0.2)), ("clk100_reset_ok", equal(1)))),
    Bench("bias", "crossings/hushspur.toml", "bias", ("bias",), "run.log", (
        ("icp24_ua", None), ("dnl_lsb_max", None), ("icp_proportion_err_pct", None),
        ("icp_monotonic", equal(1)), ("ivco_ua", None), ("ipresc_ua", None), ("ilobuf_ua", None),
        ("bias_power_mw", at_most(0.8)), ("supply_spread_pct", None), ("startup_us", at_most(1)),
        ("icpr2_spread_pct", None))),
    Bench("pump_drawn", "crossings/pfd_cp.toml", "pump", ("pfd", "cp"), "command.log", (
        ("ratio_error_pct", ROW), ("t_inv_ps", None), ("t_pfd_ps", None), ("ratio_target", None),
        ("ratio_c24_mid", None), ("cpu_s", None)), cores=2),
    Bench("fcount_short", "crossings/hushspur.toml", "fcount_short", ("fcount",), "command.log", (
        ("fcount_short_read", None), ("fcount_short_error", equal(0)))),
)

ROW_LINE = re.compile(r"^row (\S+), ([a-z ]+): (.*)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\b")


def met(status):
    # signoff says "met", or "met on the schematic" where some cells have no layout
    return status == "met" or status.startswith("met on ")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def parse_rows(text):
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match[1]] = (match[2], match[3])
    return rows


def run_folder(build, bench, corner):
    return build / f"{bench.label}-{corner}"


def launch(bench, corner, build):
    out = run_folder(build, bench, corner)
    log = build / f"{bench.label}-{corner}.log"
    # the mismatch samples belong to the typical corner, so they are left out here
    command = ["signoff", "sim", bench.config, bench.name, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    handle = log.open("w")
    handle.write("$ " + " ".join(command) + "\n")
    handle.flush()
    process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    return process, handle


def run_all(jobs, build, benches, corners, results, commit):
    # os.wait4 gives each run's own CPU time while others are still going
    queue = [(bench, corner) for bench in benches for corner in corners]
    running = {}
    while queue or running:
        while queue:
            used = sum(entry[0].cores for entry in running.values())
            if running and used + queue[0][0].cores > jobs:
                break
            bench, corner = queue.pop(0)
            process, handle = launch(bench, corner, build)
            running[process.pid] = (bench, corner, process, handle, time.monotonic())
            print(f"started {bench.label} at {corner}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, corner, process, handle, started = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        cpu = usage.ru_utime + usage.ru_stime
        results[(bench.label, corner)] = (process.returncode, cpu, time.monotonic() - started, commit)
        save_results(build, results)
        print(f"finished {bench.label} at {corner}: exit {process.returncode}, {cpu:.0f} CPU s", flush=True)
    return results


def save_results(build, results):
    entries = [{"bench": label, "corner": corner, "returncode": code, "cpu_s": cpu, "wall_s": wall,
                "commit": commit}
               for (label, corner), (code, cpu, wall, commit) in sorted(results.items())]
    (build / "results.json").write_text(json.dumps(entries, indent=1) + "\n")


def run_commits(build):
    path = build / "results.json"
    if not path.is_file():
        return []
    return sorted({entry.get("commit", "not recorded") for entry in json.loads(path.read_text())})


def load_results(build):
    path = build / "results.json"
    if not path.is_file():
        return {}
    return {(entry["bench"], entry["corner"]): (entry["returncode"], entry["cpu_s"], entry["wall_s"],
                                                 entry.get("commit", "not recorded"))
            for entry in json.loads(path.read_text())}


def collect(build, bench, corner, result):
    """Status, figures and rows of one run, read from its own logs."""
    returncode, cpu, wall, commit = result
    log = build / f"{bench.label}-{corner}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    bench_log = run_folder(build, bench, corner) / "spec" / bench.name / corner / bench.log
    figures = parse_figures(bench_log.read_text(errors="replace")) if bench_log.is_file() else {}
    rows = parse_rows(text)
    problems = []
    if not bench_log.is_file():
        problems.append(f"no {bench.log}")
    # Any line of signoff's that is not the figures, a row or the closing note counts as a failure.
    figures_line = re.compile(rf"^{re.escape(bench.name)} {re.escape(corner)}: [A-Za-z_][A-Za-z0-9_]*=")
    for line in text.splitlines()[1:]:
        if not line.strip() or figures_line.match(line) or ROW_LINE.match(line.strip()):
            continue
        if line.startswith("Not a sign-off."):
            continue
        problems.append(line.strip()[:200])
    missed = [row for row, (status, detail) in rows.items() if not met(status)]
    # signoff sim exits 1 on a missed row, which the table shows as a miss
    if returncode != 0 and not missed:
        problems.append(f"signoff sim exit {returncode}")
    if returncode == 0 and missed:
        problems.append(f"signoff sim exit 0 with rows missed")
    if returncode not in (0, 1):
        problems.append(f"signoff sim exit {returncode}")
    return {"returncode": returncode, "cpu": cpu, "wall": wall, "figures": figures, "rows": rows,
            "problems": problems}


def judge(name, check, run):
    """Value and verdict of one figure in one run."""
    value = run["figures"].get(name)
    if check == ROW:
        verdicts = [status for row, (status, detail) in run["rows"].items()
                    if figure_of_row(row) == name]
        if value is None:
            return "-", "no figure"
        if not verdicts:
            return f"{value:.4g}", "no verdict"
        return f"{value:.4g}", "met" if all(met(v) for v in verdicts) else "missed"
    if value is None:
        return "-", "no figure" if check else ""
    if check is None:
        return f"{value:.4g}", ""
    if math.isnan(value):
        return "nan", "missed"
    return f"{value:.4g}", "met" if check[1](value) else "missed"


ROW_FIGURES = {}


def load_row_figures():
    """Row name to figure name, from the locked limits, which tomllib reads."""
    import tomllib
    for path in ("signoff/hushspur.limits.toml", "signoff/pfd_cp.limits.toml"):
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                ROW_FIGURES[spec["name"]] = spec["figure"].split(".", 1)[1]


def figure_of_row(row):
    return ROW_FIGURES.get(row)


def summary(build, benches, corners, results, commit):
    lines = [f"# Crossings, table at commit {commit}, runs at commit {', '.join(run_commits(build))}", ""]
    failed = []
    header = "| Figure | Limit | " + " | ".join(corners) + " |"
    rule = "|---|---|" + "---|" * len(corners)
    for bench in benches:
        runs = {corner: collect(build, bench, corner, results[(bench.label, corner)])
                for corner in corners if (bench.label, corner) in results}
        lines += [f"## {bench.label} ({bench.config} {bench.name}; {', '.join(bench.blocks)})", "",
                  header, rule]
        for name, check in bench.figures:
            limit = "row" if check == ROW else (check[0] if check else "")
            if check == ROW:
                limits = [f"{row}" for row, figure in ROW_FIGURES.items() if figure == name
                          and any(row in run["rows"] for run in runs.values())]
                limit = "row " + ", ".join(limits) if limits else "row"
            cells = []
            for corner in corners:
                if corner not in runs:
                    cells.append("not run")
                    continue
                value, verdict = judge(name, check, runs[corner])
                cells.append(f"{value} {verdict}".strip())
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        extra = [row for run in runs.values() for row in run["rows"]
                 if figure_of_row(row) not in [name for name, _ in bench.figures]]
        for row in sorted(set(extra)):
            cells = [" ".join(runs[c]["rows"][row]) if c in runs and row in runs[c]["rows"] else "-"
                     for c in corners]
            lines.append(f"| {row} | row | " + " | ".join(cells) + " |")
        status = []
        for corner in corners:
            run = runs.get(corner)
            if run is None:
                status.append("not run")
            elif run["problems"]:
                status.append("FAILED: " + "; ".join(run["problems"]))
                failed.append(f"{bench.label} at {corner}")
            else:
                status.append(f"ran, {run['cpu']:.0f} CPU s")
        lines.append("| run | | " + " | ".join(status) + " |")
        lines.append("")
    lines.append("Runs that failed: " + (", ".join(failed) if failed else "none"))
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="cores for the runs side by side, at most 3")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--bench", action="append", help="only these benches (labels)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these crossings")
    parser.add_argument("--summary-only", action="store_true", help="tabulate the runs already in --build")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")

    benches = [bench for bench in BENCHES if not args.bench or bench.label in args.bench]
    corners = [corner for corner in CORNERS if not args.corner or corner in args.corner]
    args.build.mkdir(parents=True, exist_ok=True)
    load_row_figures()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"

    if args.summary_only:
        results = load_results(args.build)
    else:
        results = load_results(args.build)
        results.update(run_all(args.jobs, args.build, benches, corners, results, commit))

    text, failed = summary(args.build, benches, corners, results, commit)
    (args.build / "summary.md").write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
