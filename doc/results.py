#!/usr/bin/env python3
"""Results tables of README.md and doc/datasheet.rst, written from one whole signoff run."""

import argparse
import csv
import dataclasses
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ("README.md", "doc/datasheet.rst")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# signoff keeps about six significant digits in its files, and the benches print as many or fewer
SAME_FIGURE = 2e-4

# blocks that each file carries, in the order they stand
BLOCKS = {
    "README.md": ("results", "figures", "signoff"),
    "doc/datasheet.rst": ("results", "figures", "area", "open"),
}
PLACEHOLDER = "This block is written by `make results` from the next whole CI run."

# the short name of each row in the tables; a row not listed here goes under its own name
ROW_LABELS = {
    "vco_reaches_5g6": "Lowest band at 0.3 V",
    "vco_reaches_5g8": "Highest band at vdd − 0.3 V",
    "vco_band_overlap": "Band overlap, share of spacing",
    "vco_startup": "Start-up from a 10 mV kick",
    "lock_tt": "Lock wander at 5.8 GHz, last 10 cycles",
    "lock_freq_tt": "Frequency error, last 10 cycles",
    "lock": "Lock wander, every corner",
    "lock_freq": "Frequency error, every corner",
    "step_start": "Step from first to locked offset",
    "model_agreement": "Model against transistors, phase step",
    "power": "Power, locked at 5.8 GHz",
    "spur": "Reference spur",
    "spur_mismatch": "Reference spur over mismatch samples",
    "pump_ratio": "Idn/Iup against 2·t_inv/t_PFD + 1",
    "pump_ratio_drawn": "Idn/Iup against 2·t_inv/t_PFD + 1, drawn pair alone",
    "balance_drift": "Balance's move from cycle 10 to 40",
    "pump_centred": "Locked width difference inside 2·t_inv ± 20 ps, margin",
    "lock_window": "Locked width difference inside the lock window, margin",
    "pump_gain_model": "Model's pump gain against the transistors'",
    "spur_model_error": "Spur analysis against the pump bench",
    "spur_ratio_benefit": "Spur of a conventional copy less the ratioed pump's",
    "spur_low": "Reference spur, stretch",
    "lock_5g6": "Hold at 5.6 GHz, last 100 cycles",
    "lock_time": "Lock from reset, slower channel",
    "bandwidth_low": "Lowest bandwidth after trim",
    "bandwidth_high": "Highest bandwidth after trim",
    "phase_margin": "Phase margin after trim",
    "jitter": "Integrated jitter, 10 kHz to 100 MHz",
    "jitter_stretch": "Integrated jitter, stretch",
    "freq_monitor": "Frequency monitor against the true count",
    "phase_monitor": "Phase monitor's flag changes against its window",
    "divider_headroom": "Divider headroom",
    "logic_bench": "Logic bench failures",
    "logic_cases": "Logic bench cases",
    "logic_reset": "Unknown outputs after reset",
    "flow_setup": "Worst setup slack, slow and fast, 5 % derate",
    "flow_hold": "Worst hold slack, slow and fast, 5 % derate",
    "flow_route": "Detailed routing violations",
    "flow_drc": "Errors of the kit's KLayout DRC deck",
}

# what a row simulates, where its about text does not say it plainly
ROW_KINDS = {
    "lock_tt": "extracted, behavioural oscillator and divider",
    "lock_freq_tt": "extracted, behavioural oscillator and divider",
    "lock": "extracted, behavioural oscillator and divider",
    "lock_freq": "extracted, behavioural oscillator and divider",
    "step_start": "extracted, behavioural oscillator and divider",
    "divider_headroom": "schematic",
    "logic_reset": "RTL (Icarus)",
}
BENCH_KINDS = {"logic": "model", "flow": "routed layout"}

UNITS = {"us": "µs", "deg": "°", "uv": "µV"}


@dataclasses.dataclass(frozen=True)
class Figure:
    """A bench figure that the prose needs, at each corner of its bench."""
    config: str
    bench: str
    name: str
    label: str
    unit: str
    kind: str


FIGURES = (
    Figure("hushspur", "pump", "t_inv_ps", "t_inv, the UP path's extra inverter delay", "ps", "extracted"),
    Figure("hushspur", "pump", "two_t_inv_ps", "2·t_inv", "ps", "extracted"),
    Figure("hushspur", "pump", "t_pfd_ps", "t_PFD, the reset pulse's width", "ps", "extracted"),
    Figure("hushspur", "pump", "ratio_target", "Target Idn/Iup, 2·t_inv/t_PFD + 1", "", "extracted"),
    Figure("hushspur", "pump", "band", "Band at 5.8 GHz", "", "extracted"),
    Figure("hushspur", "pump", "vtune_lock_v", "Lock voltage at 5.8 GHz", "V", "extracted"),
    Figure("hushspur", "pump", "kv_mhz_v", "K_VCO at the lock point", "MHz/V", "extracted"),
    Figure("hushspur", "pump", "trim_code", "Controller's pump code", "", "extracted"),
    Figure("hushspur", "pump", "up_width_ps", "UP width in lock", "ps", "extracted"),
    Figure("hushspur", "pump", "dn_width_ps", "DN width in lock", "ps", "extracted"),
    Figure("hushspur", "pump", "width_difference_ps", "UP − DN width difference in lock", "ps", "extracted"),
    Figure("hushspur", "pump", "ref_path_skew_ps", "Reference path less feedback path", "ps", "extracted"),
    Figure("hushspur", "pump", "lock_offset_ps", "Reference-to-feedback edge offset in lock", "ps", "extracted"),
    Figure("hushspur", "pump", "pump_gain", "Pump's incremental gain at lock, share of Iup", "", "extracted"),
    Figure("hushspur", "pump", "ripple_uv", "Tuning-line ripple at f_ref in lock", "uv", "extracted"),
    Figure("hushspur", "pump", "cpu_s", "Pump bench CPU time", "s", "extracted"),
    Figure("hushspur", "lock_window", "edge_lock_early_ps", "Lock window's lower edge, UP − DN width", "ps",
           "extracted"),
    Figure("hushspur", "lock_window", "edge_lock_late_ps", "Lock window's upper edge, UP − DN width", "ps",
           "extracted"),
    Figure("hushspur", "lock_window", "balance_width_difference_ps_low", "Locked width difference at 0.3 V", "ps",
           "extracted"),
    Figure("hushspur", "lock_window", "balance_width_difference_ps_top", "Locked width difference at vdd − 0.3 V",
           "ps", "extracted"),
    Figure("hushspur", "lock_window", "cpu_s", "Lock window bench CPU time", "s", "extracted"),
    Figure("hushspur", "model", "band_5g8", "Model bench's band at 5.8 GHz", "", "schematic"),
    Figure("hushspur", "model", "vtune_5g8_v", "Model bench's lock voltage at 5.8 GHz", "V", "schematic"),
    Figure("hushspur", "model", "kv_5g8_mhz_v", "Model bench's K_VCO at 5.8 GHz", "MHz/V", "schematic"),
    Figure("hushspur", "model", "trim_code_fit", "Model bench's pump code", "", "model"),
    Figure("hushspur", "model", "pump_gain_fit", "Model bench's pump gain fit, share of Iup", "", "extracted"),
    Figure("hushspur", "model", "vco_pn_1mhz_dbc", "Free-running L(1 MHz), every source", "dBc/Hz",
           "estimate from .noise and the ISF, schematic oscillator"),
    Figure("hushspur", "model", "cpu_s", "Model bench CPU time", "s", "model"),
    Figure("hushspur", "loop", "band", "Loop bench's band at 5.8 GHz", "", "schematic"),
    Figure("hushspur", "loop", "vlock_v", "Loop bench's lock voltage at 5.8 GHz", "V", "schematic"),
    Figure("hushspur", "loop", "kv_mhz_v", "Loop bench's K_VCO at 5.8 GHz", "MHz/V", "schematic"),
    Figure("hushspur", "loop", "icp_code", "Loop bench's pump code", "", "extracted"),
    Figure("hushspur", "loop", "locked_offset_ps", "Loop bench's locked offset", "ps",
           "extracted, behavioural oscillator and divider"),
    Figure("hushspur", "loop", "tr_fb_count_min", "Transistor run's feedback count, least", "", "extracted"),
    Figure("hushspur", "loop", "tr_fb_count_max", "Transistor run's feedback count, most", "", "extracted"),
    Figure("hushspur", "loop", "tr_correction_right_sign", "Transistor run corrects with the right sign (1)", "",
           "extracted"),
    Figure("hushspur", "loop", "tr_vs_settle_max_ps", "Transistor run against the settling run, largest", "ps",
           "extracted"),
    Figure("hushspur", "loop", "cpu_s", "Loop bench CPU time", "s", "extracted"),
    Figure("hushspur", "vco", "band_5g8", "VCO bench's band at 5.8 GHz", "", "schematic"),
    Figure("hushspur", "vco", "vtune_5g8_v", "VCO bench's tuning voltage at 5.8 GHz", "V", "schematic"),
    Figure("hushspur", "vco", "kvco_mhz_v", "VCO bench's K_VCO at 5.8 GHz", "MHz/V", "schematic"),
    Figure("hushspur", "vco", "band_5g6", "VCO bench's band at 5.6 GHz", "", "schematic"),
    Figure("hushspur", "vco", "vtune_5g6_v", "VCO bench's tuning voltage at 5.6 GHz", "V", "schematic"),
    Figure("hushspur", "vco", "cport_lo_pf", "Tuning port's load at 0.3 V", "pF", "schematic"),
    Figure("hushspur", "vco", "cport_mid_pf", "Tuning port's load at vdd/2", "pF", "schematic"),
    Figure("hushspur", "vco", "cport_hi_pf", "Tuning port's load at vdd − 0.3 V", "pF", "schematic"),
    Figure("hushspur", "vco", "lobuf_duty_pct", "LO duty cycle", "%", "schematic"),
    Figure("hushspur", "vco", "vco_power_mw", "Oscillator power, own supply", "mW", "schematic"),
    Figure("hushspur", "vco", "lobuf_power_mw", "LO buffer power, own supply", "mW", "schematic"),
    Figure("pfd_cp", "pump", "t_inv_ps", "t_inv, drawn pair alone", "ps", "extracted, pfd and cp alone"),
    Figure("pfd_cp", "pump", "t_pfd_ps", "t_PFD, drawn pair alone", "ps", "extracted, pfd and cp alone"),
    Figure("pfd_cp", "pump", "ratio_target", "Target Idn/Iup, drawn pair alone", "", "extracted, pfd and cp alone"),
)

# figures of the spur analysis that a run may not print yet; each is looked for in these benches
NEW_FIGURES = (
    ("spur_model_dbc", "Spur by the Fourier-series analysis", "dBc"),
    ("spur_model_error_db", "Analysis against the pump bench's spur", "dB"),
    ("spur_conventional_dbc", "Spur of the conventional pump (Idn = Iup)", "dBc"),
    ("spur_ratio_benefit_db", "Spur benefit of the ratioed pump", "dB"),
    ("ripple_from_current_uv", "Ripple from the recorded pump current", "uv"),
    ("ripple_tristated_uv", "Ripple with the pump tristated", "uv"),
)
NEW_FIGURE_BENCHES = (("hushspur", "pump", "extracted"), ("hushspur", "model", "model"))

# figures of a bench or a configuration that has one run, not one a corner
SINGLE_FIGURES = (
    ("pfd_cp", None, "pfd.area_um2", "pfd area", "µm²", "layout"),
    ("pfd_cp", None, "cp.area_um2", "cp area", "µm²", "layout"),
    ("pfd_cp", None, "pfd.wiring_fF", "pfd wiring capacitance", "fF", "extraction"),
    ("pfd_cp", None, "cp.wiring_fF", "cp wiring capacitance", "fF", "extraction"),
    ("hushspur", "flow", "area_um2", "Controller's cell area", "µm²", "routed layout"),
    ("hushspur", "flow", "cells", "Controller's cells", "", "routed layout"),
    ("hushspur", "flow", "utilisation_pct", "Controller's core utilisation", "%", "routed layout"),
    ("hushspur", "flow", "power_mw", "Controller's power by the flow's timer, default activity", "mW",
     "routed layout"),
    ("hushspur", "flow", "cpu_s", "Flow bench CPU time", "s", "routed layout"),
    ("hushspur", "logic", "cpu_s", "Logic bench CPU time", "s", "model"),
)

# items of signoff/pending that are not rows: what each is, its target, and the run's figures on it
OPEN_ITEMS = {
    "pump_gain": ("Pump's incremental gain near lock, share of Iup", "within 10 % of Iup",
                  (("hushspur", "pump", "pump_gain"),)),
    "pump_gain_agreement": ("The pump bench's gain against the model bench's pump_gain_fit", "within 5 %",
                            (("hushspur", "pump", "pump_gain"), ("hushspur", "model", "pump_gain_fit"))),
    "pfd_reset_width": ("PFD reset width t_PFD", "150 to 250 ps (plan)", (("hushspur", "pump", "t_pfd_ps"),)),
    "vco_phase_noise": ("Oscillator's free-running L(1 MHz), every source, an estimate", "−110 dBc/Hz (plan)",
                        (("hushspur", "model", "vco_pn_1mhz_dbc"),)),
    "model_bench_cpu": ("Model bench CPU time, s", "600 s a corner", (("hushspur", "model", "cpu_s"),)),
    "presc_power": ("Prescaler power in the loop", "7 mW (plan)", ()),
    "crossing_pump_ratio": ("Pump ratio at the ff_hot and ss_bcs crossings", "≤ 5 %", ()),
    "crossing_vco_ss_cold": ("Oscillator start-up at the ss_cold crossing", "≤ 5 ns", ()),
    "crossings_rerun": ("Each block's bench at the crossings on the current oscillator", "run", ()),
    "flow_drc_extra_rules": ("The kit's extra DRC rules on the controller", "in CI with the main rules", ()),
    "noise_prescaler": ("The prescaler's CML stages in the jitter sum", "in the sum", ()),
    "noise_bank_bias": ("The bank switches' bias resistors in the noise sum", "in the sum", ()),
    "params_ss_cold": ("Parameter set at the ss_cold crossing", "fitted and committed", ()),
}


class ResultsError(RuntimeError):
    """A run or a file that the tables cannot be written from."""


class Problems:
    """Everything that stops the tables from being written, gathered so that all are reported."""

    def __init__(self):
        self.messages = []

    def add(self, message):
        if message not in self.messages:
            self.messages.append(message)

    def __bool__(self):
        return bool(self.messages)


# the repository at the run's commit

def git(repo, *args):
    done = subprocess.run(["git", "-C", str(repo), *args], capture_output=True)
    if done.returncode != 0:
        raise ResultsError(f"git {' '.join(args)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


class Commit:
    """Files of the repository as they stand at one commit."""

    def __init__(self, repo, commit):
        self.repo = repo
        self.full = git(repo, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").decode().strip()
        self.short = git(repo, "rev-parse", "--short=7", self.full).decode().strip()
        self.paths = set(git(repo, "ls-tree", "-r", "--name-only", "-z", self.full).decode().split("\0")) - {""}

    def read(self, path):
        if path not in self.paths:
            raise ResultsError(f"{path} is not in commit {self.short}")
        return git(self.repo, "show", f"{self.full}:{path}")

    def sha256(self, path):
        return hashlib.sha256(self.read(path)).hexdigest()


# configurations

@dataclasses.dataclass
class Row:
    config: str
    name: str
    bench: str
    quantity: str
    low: float
    high: float
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool


@dataclasses.dataclass
class Config:
    name: str
    path: str
    corners: list
    rows: list
    benches: dict
    cells: list
    extracted: set
    bench_cells: dict


def read_toml(commit, path, seen=()):
    if path in seen:
        raise ResultsError(f"{path} includes itself")
    try:
        data = tomllib.loads(commit.read(path).decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path} at {commit.short} cannot be read: {error}") from error
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = read_toml(commit, included, seen + (path,))
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += inner[key]
        merged["library"].update(inner["library"])
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    merged["name"] = data.get("name")
    return merged


def deck_cells(commit, deck, names):
    found = set()
    for line in commit.read(deck).decode(errors="replace").splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found |= {word for word in words[1:] if "=" not in word} & set(names)
    return found


def load_config(commit, path):
    data = read_toml(commit, path)
    name = data["name"] or Path(path).stem
    corners = [corner["name"] for corner in data["corner"]]
    cells = list(data["library"].get("cells", []))
    extracted = set()
    for cell in cells:
        entry = next((item for item in data["cell"] if item.get("name") == cell), {})
        for key in ("extracted", "parasitics"):
            value = entry.get(key, data["library"].get(key))
            if value:
                extracted.add(cell)
    benches = {bench["name"]: bench for bench in data["bench"]}
    bench_cells = {}
    for bench_name, bench in benches.items():
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else list(listed)
        if "deck" in bench and not listed:
            listed = sorted(deck_cells(commit, bench["deck"], cells))
        bench_cells[bench_name] = set(listed)

    rows = []
    for spec in data["spec"]:
        figure = spec.get("figure", "")
        bench, _, quantity = figure.partition(".")
        rows.append(Row(config=name, name=spec["name"], bench=bench, quantity=quantity, low=spec.get("min"),
                        high=spec.get("max"), unit=spec.get("unit", ""), about=spec.get("about", ""),
                        corners=list(spec.get("corners", corners)), samples=int(spec.get("samples", 0)),
                        stretch=bool(spec.get("stretch", False))))
    return Config(name=name, path=path, corners=corners, rows=rows, benches=benches, cells=cells,
                  extracted=extracted, bench_cells=bench_cells)


def load_configs(commit):
    paths = sorted(path for path in commit.paths
                   if re.fullmatch(r"signoff/[^/]+\.toml", path) and not path.endswith(".limits.toml"))
    if not paths:
        raise ResultsError(f"commit {commit.short} has no configuration in signoff/")
    configs = {}
    for path in paths:
        config = load_config(commit, path)
        configs[config.name] = config
    return configs


def pending_keys(commit):
    """(key, reason) of each line of signoff/pending at the commit."""
    if "signoff/pending" not in commit.paths:
        return []
    entries = []
    for line in commit.read("signoff/pending").decode().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def row_is_pending(row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatchcase(row.config, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2:
            return True
        item = parts[2]
        if fnmatchcase(row.name, item) or item.startswith(row.name + "/"):
            return True
    return False


def row_kind(config, row, problems):
    if row.name in ROW_KINDS:
        return ROW_KINDS[row.name]
    drawn = config.bench_cells.get(row.bench, set()) & config.extracted
    alone = config.cells and set(config.cells) <= config.extracted
    extracted = "extracted, " + " and ".join(config.cells) + " alone" if alone else "extracted"
    said = re.search(r"\(([^()]*)\)\s*$", row.about)
    said = said[1] if said else ""
    if said.startswith("model against transistors"):
        return "model against " + ("extracted" if drawn else "schematic")
    if said.startswith("model"):
        return "model"
    if said.startswith(("transistors", "extracted layout")):
        return extracted if drawn else "schematic"
    if row.bench in BENCH_KINDS:
        return BENCH_KINDS[row.bench]
    problems.add(f"row {row.name} of {config.name}: its about text does not say what it simulates")
    return "?"


# a configuration's run folder

@dataclasses.dataclass
class Log:
    values: dict
    garbled: set
    text: str
    root: str


def parse_log(text):
    """{name: [distinct values]} of the 'name = number' lines, and the names printed with no number."""
    figures, garbled = {}, set()
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            garbled.add(match[1])
            continue
        values = figures.setdefault(match[1], [])
        if value not in values:
            values.append(value)
    return figures, garbled


class Run:
    """What signoff wrote for one configuration."""

    def __init__(self, config, folder, problems):
        self.config = config
        self.folder = Path(folder) if folder else None
        self.problems = problems
        self.report = None
        self.values = {}
        self.table = {}
        self.logs = {}
        if self.folder is None:
            problems.add(f"no run folder of configuration {config.name}")
            return
        if not self.folder.is_dir():
            problems.add(f"{self.folder} is not a folder, so configuration {config.name} has no run")
            self.folder = None
            return
        self.read_report()
        self.read_values()
        self.read_table()

    def add(self, message):
        self.problems.add(f"{self.config.name}: {message}")

    def read_report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            self.add("no report.json, so this is not a whole signoff run and its commit cannot be checked")
            return
        try:
            report = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            self.add(f"report.json cannot be read: {error}")
            return
        if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
            self.add("report.json holds no checks")
            return
        if report.get("name") != self.config.name:
            self.add(f"report.json is of configuration {report.get('name')!r}")
        if report.get("not_run"):
            self.add(f"the run left out {', '.join(map(str, report['not_run']))}, so it is not a whole run")
        if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
            self.add(f"the run's verdict is {report.get('verdict')!r}, not that of a whole run")
        self.report = report

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            self.add("no spec/values.csv")
            return
        rows = {row.name: row for row in self.config.rows}
        lines = list(csv.reader(io.StringIO(path.read_text())))
        if not lines or lines[0] != VALUES_HEADER:
            self.add(f"spec/values.csv does not begin with {','.join(VALUES_HEADER)}")
            return
        for number, fields in enumerate(lines[1:], start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                self.add(f"spec/values.csv line {number} has {len(fields)} fields")
                continue
            name, where, text, unit, netlist = fields
            row = rows.get(name)
            if row is None:
                self.add(f"spec/values.csv line {number} names row {name!r}, which configuration "
                         f"{self.config.path} does not hold at this commit")
                continue
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                self.add(f"spec/values.csv line {number}: {text!r} is not a number")
                continue
            if unit != row.unit:
                self.add(f"spec/values.csv line {number}: row {name} in {unit!r}, the configuration in {row.unit!r}")
                continue
            corner, label = self.split_where(where)
            if row.samples and corner is None:
                # a sample's place is the row's typical corner, however signoff names the sample
                corner, label = row.corners[0], where
            if corner is None or corner not in row.corners:
                self.add(f"spec/values.csv line {number}: row {name} is not held at {where!r}")
                continue
            if label is not None and not row.samples:
                self.add(f"spec/values.csv line {number}: row {name} has no samples, but {where!r} is one")
                continue
            entries = self.values.setdefault(name, [])
            if not row.samples and any(entry[0] == corner for entry in entries):
                self.add(f"spec/values.csv holds row {name} at {corner} twice")
                continue
            entries.append((corner, label, value, netlist))

    def split_where(self, where):
        for corner in sorted(self.config.corners, key=len, reverse=True):
            if where == corner:
                return corner, None
            if where.startswith(corner) and not re.match(r"[\w]", where[len(corner)]):
                label = where[len(corner):].strip(" /#:,;-_")
                return corner, label or None
        return None, None

    def read_table(self):
        path = self.folder / "spec" / "table.md"
        if not path.is_file():
            self.add("no spec/table.md")
            return
        abouts = {(row.about or row.name): row for row in self.config.rows}
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
        cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
        if len(cells) < 2 or cells[0] != TABLE_HEADER:
            self.add(f"spec/table.md does not begin with the columns {', '.join(TABLE_HEADER)}")
            return
        for fields in cells[2:]:
            if len(fields) != len(TABLE_HEADER):
                self.add(f"spec/table.md has a line of {len(fields)} columns")
                continue
            row = abouts.get(fields[0])
            if row is None:
                self.add(f"spec/table.md holds a row that the configuration at this commit does not: {fields[0][:60]}")
                continue
            if row.name in self.table:
                self.add(f"spec/table.md holds row {row.name} twice")
                continue
            self.table[row.name] = dict(zip(TABLE_HEADER, fields))

    def log(self, bench):
        """The bench's log at each corner, {corner: Log}, or {None: Log} for a bench with one run."""
        if bench in self.logs:
            return self.logs[bench]
        logs = {}
        self.logs[bench] = logs
        if self.folder is None:
            return logs
        entry = self.config.benches.get(bench, {})
        base = self.folder / "spec" / bench
        if "no_corners" in entry:
            folders = [folder for folder in sorted(base.glob("*")) if folder.is_dir() and log_file(folder)]
            if log_file(base):
                folders.append(base)
            if len(folders) != 1:
                self.add(f"bench {bench} has {len(folders)} run folders under spec/{bench}, not one")
                return logs
            places = {None: folders[0]}
        else:
            places = {corner: base / corner for corner in self.config.corners}
        for corner, folder in places.items():
            path = log_file(folder)
            if path is None:
                self.add(f"bench {bench} has no log at {corner or 'its one run'} (spec/{bench}/{folder.name})")
                continue
            text = path.read_text(errors="replace")
            command = path.with_name(path.name + ".cmd")
            root = ""
            if command.is_file():
                match = re.match(r"cd (\S+) && bash ", command.read_text())
                root = match[1] if match else ""
            values, garbled = parse_log(text)
            logs[corner] = Log(values=values, garbled=garbled, text=text, root=root)
        return logs

    def figure(self, bench, name, corner):
        """A figure that the bench printed once at the corner; a problem when it did not."""
        logs = self.log(bench)
        if corner not in logs:
            return None
        log = logs[corner]
        where = corner or "its one run"
        if name in log.garbled:
            self.add(f"bench {bench} printed {name} at {where} without a number")
            return None
        values = log.values.get(name)
        if not values:
            self.add(f"bench {bench} printed no {name} at {where}")
            return None
        if len(values) > 1:
            self.add(f"bench {bench} printed {name} at {where} with {len(values)} different values")
            return None
        if not math.isfinite(values[0]):
            self.add(f"bench {bench} printed {name} = {values[0]} at {where}")
            return None
        return values[0]

    def printed(self, bench, name):
        """Whether the bench printed the figure at any corner."""
        return any(name in log.values or name in log.garbled for log in self.log(bench).values())

    def report_figure(self, name):
        if self.report is None:
            return None
        value = self.report.get("figures", {}).get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            self.add(f"report.json has no figure {name}")
            return None
        return float(value)


def log_file(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return None


# one run of every configuration at one commit

def check_one_commit(runs, commit, problems):
    """Every input that signoff hashed is the commit's, or the same in each configuration's run."""
    built = {}
    versions = set()
    roots = set()
    for run in runs.values():
        for bench in run.config.benches:
            run.log(bench)
        for logs in run.logs.values():
            roots |= {log.root for log in logs.values() if log.root}
        if run.report is None:
            continue
        versions.add(run.report.get("version"))
        inputs = run.report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            run.add("report.json lists no inputs, so its commit cannot be checked")
            continue
        for path, digest in sorted(inputs.items()):
            if path in commit.paths:
                if commit.sha256(path) != digest:
                    run.add(f"the run read {path} unlike the one of commit {commit.short}")
            elif not path.startswith("/"):
                built.setdefault(path, {})[run.config.name] = digest
    for path, digests in sorted(built.items()):
        if len(set(digests.values())) > 1:
            problems.add(f"the runs of {' and '.join(sorted(digests))} read different {path}")
    if len(versions) > 1:
        problems.add(f"the runs were made by different versions of signoff: {', '.join(sorted(map(str, versions)))}")
    if len(roots) > 1:
        problems.add(f"the benches ran in different project folders: {', '.join(sorted(roots))}")


# the rows

@dataclasses.dataclass
class Judged:
    row: Row
    kind: str
    cells: dict
    status: str
    values: list


def limit_text(row):
    unit = unit_text(row.unit)
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.high is not None:
        return f"≤ {number(row.high)}{unit}"
    if row.low is not None:
        return f"≥ {number(row.low)}{unit}"
    return ""


def meets(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def judge(run, row, keys, problems):
    """A row's figure at each corner and its status."""
    kind = row_kind(run.config, row, problems)
    pending = row_is_pending(row, keys)
    entries = run.values.get(row.name, [])
    table = run.table.get(row.name)
    if run.folder is not None and (table is None) != (not entries):
        run.add(f"row {row.name} stands in only one of spec/values.csv and spec/table.md")

    cells, values, missed, absent = {}, [], [], []
    if row.samples:
        samples = [entry for entry in entries if entry[0] in row.corners]
        if samples and len(samples) != row.samples:
            run.add(f"row {row.name} has {len(samples)} samples, not {row.samples}")
        if samples:
            values = [entry[2] for entry in samples]
            corner = samples[0][0]
            cells[corner] = f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"
            if not all(meets(row, value) for value in values):
                missed.append(f"{corner} samples")
        else:
            absent = row.corners[:1]
    else:
        for corner in row.corners:
            entry = next((entry for entry in entries if entry[0] == corner), None)
            if entry is None:
                absent.append(corner)
                continue
            value = entry[2]
            values.append(value)
            cells[corner] = number(value)
            if not meets(row, value):
                missed.append(corner)
            if row.bench in run.config.benches:
                where = None if "no_corners" in run.config.benches[row.bench] else corner
                printed = run.figure(row.bench, row.quantity, where)
                if printed is not None and not same(printed, value):
                    run.add(f"row {row.name} at {corner} is {value} in spec/values.csv but its bench printed "
                            f"{row.quantity} = {printed}")

    if table is not None and values:
        said_met = bool(re.match(r"met\b", table["Status"]))
        if said_met != (not missed):
            run.add(f"spec/table.md says row {row.name} is {table['Status']!r}, its values say otherwise")

    if absent and not pending:
        if run.folder is not None:
            run.add(f"row {row.name} has no value at {', '.join(absent)}")
        for corner in absent:
            cells[corner] = "missing"
    if absent:
        status = ("open, not judged at " if pending else "missing at ") + ", ".join(absent)
    elif row.stretch:
        status = "stretch, " + ("met" if not missed else "not met at " + ", ".join(missed))
    elif missed:
        status = ("open at " if pending else "not met at ") + ", ".join(missed)
    else:
        status = "met, still listed as open" if pending else "met"
    return Judged(row=row, kind=kind, cells=cells, status=status, values=values)


def same(first, second):
    return abs(first - second) <= SAME_FIGURE * max(abs(first), abs(second), 1e-12)


# text

def number(value):
    if value is None:
        return "missing"
    if abs(value) >= 1000 or float(value).is_integer():
        text = f"{round(value):,}"
    else:
        text = f"{value:.4g}"
        if "e" in text:
            text = f"{value:.3e}"
    return text.replace("-", "−")


def unit_text(unit):
    unit = UNITS.get(unit.lower(), unit) if unit else ""
    if not unit:
        return ""
    return unit if unit == "°" else " " + unit


def row_label(row, markup):
    label = ROW_LABELS.get(row.name, row.name)
    project = ", project row" if "project row" in row.about else ""
    return f"{label} ({markup(row.name)}{project})"


class Table:
    def __init__(self, header, widths):
        self.header = header
        self.widths = widths
        self.rows = []


def markdown_table(table):
    def cell(text):
        return text.replace("|", "\\|")
    lines = ["| " + " | ".join(table.header) + " |", "|" + "---|" * len(table.header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in table.rows]
    return "\n".join(lines)


def rst_table(table):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, table.widths)), ""]
    for row in [table.header] + table.rows:
        for index, text in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + text).rstrip())
    return "\n".join(lines)


def code_md(text):
    return f"`{text}`"


def code_rst(text):
    return f"``{text}``"


class Markup:
    def __init__(self, rst):
        self.rst = rst
        self.code = code_rst if rst else code_md
        self.table = rst_table if rst else markdown_table


# the blocks

class Results:
    def __init__(self, commit, run_folders, command, problems):
        self.problems = problems
        self.commit = commit
        self.configs = load_configs(commit)
        self.keys = pending_keys(self.commit)
        self.command = command
        self.runs = {name: Run(config, run_folders.get(name), problems) for name, config in self.configs.items()}
        self.corners = []
        for config in self.configs.values():
            self.corners += [corner for corner in config.corners if corner not in self.corners]
        self.judged = [judge(run, row, [key for key, _ in self.keys], problems)
                       for run in self.runs.values() for row in run.config.rows]
        self.corner_figures = self.gather_corner_figures()
        self.single_figures = self.gather_single_figures()
        check_one_commit(self.runs, self.commit, problems)

    def gather_corner_figures(self):
        gathered = []
        for figure in FIGURES:
            run = self.runs.get(figure.config)
            if run is None or figure.bench not in run.config.benches:
                continue
            gathered.append((figure, {corner: run.figure(figure.bench, figure.name, corner)
                                      for corner in run.config.corners}))
        self.left_out = []
        for name, label, unit in NEW_FIGURES:
            for config, bench, kind in NEW_FIGURE_BENCHES:
                run = self.runs.get(config)
                if run is not None and bench in run.config.benches and run.printed(bench, name):
                    figure = Figure(config, bench, name, label, unit, kind)
                    gathered.append((figure, {corner: run.figure(bench, name, corner)
                                              for corner in run.config.corners}))
                    break
            else:
                self.left_out.append(name)
        return gathered

    def gather_single_figures(self):
        gathered = []
        for config, bench, name, label, unit, kind in SINGLE_FIGURES:
            run = self.runs.get(config)
            if run is None:
                continue
            if bench is None:
                value = run.report_figure(name)
            elif bench in run.config.benches:
                value = run.figure(bench, name, None)
            else:
                continue
            gathered.append((config, bench, name, label, unit, kind, value))
        return gathered

    def verdicts(self):
        parts = []
        for name, run in self.runs.items():
            verdict = run.report.get("verdict") if run.report else None
            parts.append(f"{name} SIGNOFF {verdict}" if verdict else f"{name} with no verdict")
        return ", ".join(parts)

    def provenance(self, markup):
        configs = " and ".join(markup.code(config.path) for config in self.configs.values())
        return (f"Generated by {markup.code(self.command)} ({markup.code('doc/results.py')}) from the whole "
                f"{markup.code('signoff run')} of {configs} at commit {self.commit.short} ({self.verdicts()}). "
                f"Do not edit by hand.")

    def rows_block(self, markup):
        header = ["Row", "Limit"] + self.corners + ["Simulated", "Status"]
        table = Table(header, [28, 11] + [10] * len(self.corners) + [14, 17])
        for judged in self.judged:
            table.rows.append([row_label(judged.row, markup.code), limit_text(judged.row)]
                              + [judged.cells.get(corner, "") for corner in self.corners]
                              + [judged.kind, judged.status])
        return [self.provenance(markup), table]

    def figures_block(self, markup):
        header = ["Figure"] + self.corners + ["Bench"]
        table = Table(header, [34] + [11] * len(self.corners) + [22])
        for figure, values in self.corner_figures:
            label = figure.label + (f" ({unit_text(figure.unit).strip()})" if figure.unit else "")
            table.rows.append([label] + [number(values[corner]) if corner in values else ""
                                         for corner in self.corners]
                              + [f"{figure.bench} bench of {figure.config}, {figure.kind}"])
        single = Table(["Figure", "Value", "Source"], [40, 16, 30])
        for config, bench, name, label, unit, kind, value in self.single_figures:
            source = f"{bench} bench of {config}, {kind}" if bench else f"{config} run, {kind}"
            single.rows.append([label, number(value) + unit_text(unit), source])
        parts = [self.provenance(markup), table, single]
        if self.left_out:
            names = ", ".join(markup.code(name) for name in self.left_out)
            parts.append(f"Not printed by this run, so left out: {names}.")
        misses = self.logic_misses()
        if misses is not None:
            parts.append("Cases that the logic bench missed: "
                         + (", ".join(markup.code(name) for name in misses) if misses else "none") + ".")
        return parts

    def logic_misses(self):
        run = self.runs.get("hushspur")
        if run is None or "logic" not in run.config.benches:
            return None
        logs = run.log("logic")
        if None not in logs:
            return None
        return re.findall(r"(?m)^(\S+)\s+miss\b", logs[None].text)

    def signoff_block(self, markup):
        checks = Table(["Configuration", "Verdict", "Checks"], [16, 16, 68])
        faults = Table(["Configuration", "Planted fault", "Caught", "What caught it"], [16, 20, 10, 54])
        for name, run in self.runs.items():
            if run.report is None:
                checks.rows.append([name, "missing", ""])
                continue
            listed = ", ".join(f"{check} {entry.get('status', '?')}"
                               for check, entry in run.report["checks"].items())
            checks.rows.append([name, f"SIGNOFF {run.report.get('verdict')}", listed])
            entry = run.report["checks"].get("faults")
            if entry is None:
                continue
            for item in entry.get("items", []):
                caught = "yes" if item.get("status") == "pass" else "no"
                faults.rows.append([name, markup.code(str(item.get("name"))), caught, str(item.get("text", ""))])
        return [self.provenance(markup), checks, faults]

    def area_block(self, markup):
        table = Table(["Figure", "Value", "Source"], [40, 16, 30])
        for config, bench, name, label, unit, kind, value in self.single_figures:
            if name.endswith(("area_um2", "wiring_fF", "cells", "utilisation_pct")):
                source = f"{bench} bench of {config}, {kind}" if bench else f"{config} run, {kind}"
                table.rows.append([label, number(value) + unit_text(unit), source])
        return [self.provenance(markup), table]

    def open_block(self, markup):
        table = Table(["Item", "What", "This run", "Target"], [20, 30, 34, 16])
        judged = {(item.row.config, item.row.name): item for item in self.judged}
        for key, _ in self.keys:
            parts = key.split(":")
            if len(parts) >= 2:
                rows = [item for (config, name), item in judged.items()
                        if parts[1] == "spec" and fnmatchcase(config, parts[0])
                        and (len(parts) == 2 or fnmatchcase(name, parts[2].split("/")[0]))]
                if not rows:
                    table.rows.append([markup.code(key), f"{parts[1]} check", "not a row of the run", ""])
                for item in rows:
                    shown = ", ".join(f"{corner} {item.cells[corner]}" for corner in self.corners
                                      if corner in item.cells)
                    table.rows.append([markup.code(key), ROW_LABELS.get(item.row.name, item.row.name),
                                       f"{shown} ({item.kind})" if shown else "not judged",
                                       limit_text(item.row)])
                continue
            what, target, sources = OPEN_ITEMS.get(key, ("see signoff/pending", "", ()))
            shown = self.open_figures(sources)
            table.rows.append([markup.code(key), what, shown, target])
        return [self.provenance(markup), table]

    def open_figures(self, sources):
        if not sources:
            return "not measured by the signoff run"
        texts = []
        for config, bench, name in sources:
            run = self.runs.get(config)
            if run is None or bench not in run.config.benches:
                texts.append(f"{bench}.{name}: no such bench")
                self.problems.add(f"open item figure {bench}.{name}: configuration {config} has no bench {bench}")
                continue
            values = ", ".join(f"{corner} {number(run.figure(bench, name, corner))}"
                               for corner in run.config.corners)
            texts.append(f"{bench} bench {name}: {values}")
        return "; ".join(texts)

    def blocks(self, target):
        rst = target.endswith(".rst")
        markup = Markup(rst)
        makers = {"results": self.rows_block, "figures": self.figures_block, "signoff": self.signoff_block,
                  "area": self.area_block, "open": self.open_block}
        return {name: render(makers[name](markup), markup) for name in BLOCKS[target]}


def render(parts, markup):
    texts = [markup.table(part) if isinstance(part, Table) else part for part in parts]
    return "\n\n".join(texts)


# the files

def markers(target, name):
    if target.endswith(".rst"):
        return f".. begin generated {name} (doc/results.py)", f".. end generated {name}"
    return f"<!-- begin generated {name} (doc/results.py) -->", f"<!-- end generated {name} -->"


def replace_blocks(target, text, blocks, problems):
    """The file's text with each generated block replaced; every block must stand in it once."""
    found = re.findall(r"(?m)^(?:<!-- |\.\. )begin generated (\S+)", text)
    for name in found:
        if name not in blocks:
            problems.add(f"{target} has a generated block {name} that nothing writes")
    for name, content in blocks.items():
        begin, end = markers(target, name)
        pattern = re.compile(rf"(?ms)^{re.escape(begin)}\n.*?^{re.escape(end)}$")
        places = pattern.findall(text)
        if len(places) != 1:
            problems.add(f"{target} holds the generated block {name} {len(places)} times, not once")
            continue
        text = pattern.sub(lambda _: f"{begin}\n\n{content}\n\n{end}", text)
    return text


def folders_of(items):
    """{NAME: DIR} of the NAME=DIR arguments."""
    folders = {}
    for item in items or []:
        name, _, folder = item.partition("=")
        if not folder:
            raise ResultsError(f"--config takes NAME=DIR, not {item!r}")
        folders[name] = Path(folder)
    return folders


def run_shown(run):
    """RUN as the tables quote it: a folder of this machine is never quoted."""
    if run is None:
        return "DIR"
    if run.parts[-2:] == ("build", "signoff"):
        return "build/signoff"
    if not run.is_absolute() and ".." not in run.parts:
        return run.as_posix()
    return "DIR"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="folder that holds one signoff run folder a configuration "
                        "(build/signoff after a whole CI run)")
    parser.add_argument("--config", action="append", metavar="NAME=DIR",
                        help="one configuration's run folder, in place of RUN/NAME")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--repo", type=Path, default=ROOT, help="the repository whose files are rewritten")
    parser.add_argument("--print", action="store_true", dest="dry",
                        help="print the blocks and write no file; any problem still makes the exit status 1")
    args = parser.parse_args(argv)

    problems = Problems()
    try:
        given = folders_of(args.config)
        commit = Commit(args.repo, args.commit)
        configs = load_configs(commit)
        folders = {name: given.get(name, args.run / name if args.run else None) for name in configs}
        for name in given:
            if name not in configs:
                raise ResultsError(f"commit {commit.short} has no configuration {name}")
        shown_run = run_shown(args.run)
        command = f"make results RUN={shown_run} COMMIT={commit.short}"
        results = Results(commit, folders, command, problems)
        texts = {}
        for target in TARGETS:
            path = args.repo / target
            blocks = results.blocks(target)
            if args.dry:
                for name, content in blocks.items():
                    print(f"== {target}: {name}\n{content}\n")
                continue
            texts[path] = replace_blocks(target, path.read_text(), blocks, problems)
    except (ResultsError, OSError) as error:
        problems.add(str(error))

    if problems:
        for message in problems.messages:
            print(f"error: {message}", file=sys.stderr)
        print(f"results: {len(problems.messages)} problems, so nothing was written", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(f"wrote {path.relative_to(args.repo)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
