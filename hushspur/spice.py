"""ngspice set-up and runs for the command benches."""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent

# process, supply, temperature and passive corner of each signoff corner
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.14, 125, "wcs"),
    "ff_cold": ("ff", 1.26, -40, "bcs"),
}

# leaf cells only: the core is included by the decks and the coil comes with the header
NOT_LEAVES = ("pll_core.spice", "vco_coil.spice")

# ngspice log lines that void a run
ERROR_PATTERNS = (
    r"^(error|fatal)\b(?!\s*=)",
    r"error:",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"no such command",
    r"unable to open",
    r"could not find",
    r"undefined parameter",
    r"too (few|many) parameters for subcircuit",
)
_ERROR = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)
_FAILED_MEASURE = re.compile(r"^(?:error: measure\s+(\S+)|\.meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SetupError(RuntimeError):
    """The environment cannot serve a run."""


class KitError(SetupError):
    """The PDK is not where the environment says."""


class NgspiceError(RuntimeError):
    """ngspice failed or wrote an error into its log."""


@dataclasses.dataclass(frozen=True)
class Environment:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float


def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit")
    folder = Path(pdk_root, kit)
    if not folder.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({folder} is missing)")
    return folder


def corner_header(corner, kit=KIT):
    """The .lib, .temp, .param and .option lines of a corner, with whole paths into the kit."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, vdd, temp, passive = CORNERS[corner]
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    sections = (
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{passive}"),
        ("cornerCAP.lib", f"cap_{passive}"),
        ("cornerHBT.lib", f"hbt_{passive}"),
        ("cornerDIO.lib", f"dio_{process}"),
    )

    lines = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise KitError(f"kit {kit} has no {path}")
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE):
            raise KitError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    bondpad = models / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise KitError(f"kit {kit} has no {bondpad}")
    lines += [f".include {bondpad}", f".temp {temp}", f".param vdd={vdd}", ".option seed=1"]
    return "\n".join(lines) + "\n"


def leaf_netlist(root=ROOT):
    """Every leaf cell of analog/, one file after another."""
    files = sorted(path for path in Path(root, "analog").glob("*.spice") if path.name not in NOT_LEAVES)
    if not files:
        raise FileNotFoundError(f"no leaf cells in {Path(root, 'analog')}")
    return "".join(f"* {path.name}\n{path.read_text().rstrip()}\n\n" for path in files)


def add_arguments(parser):
    parser.add_argument("--corner", choices=sorted(CORNERS), help="corner of a hand run (default tt)")
    parser.add_argument("--run", type=Path, help="run folder of a hand run")
    return parser


def environment(args=None, root=ROOT):
    """Header, netlist, work folder, corner and supply, from signoff's variables or else from --corner and --run.

    args is a parsed namespace with corner and run, or a list of command-line words.
    A hand run gets its own header (with the coil model, as signoff's spice.include
    supplies it), leaf netlist and ngspice start-up file in the run folder.
    """
    if args is None or isinstance(args, (list, tuple)):
        args = add_arguments(argparse.ArgumentParser()).parse_args(args)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    given = [name for name in names if os.environ.get(name)]

    if given:
        if len(given) != len(names):
            missing = ", ".join(name for name in names if name not in given)
            raise SetupError(f"signoff variables incomplete: {missing} not set")
        if getattr(args, "corner", None) or getattr(args, "run", None):
            raise ValueError("--corner and --run are for hand runs; signoff's variables are set")
        corner = os.environ["SIGNOFF_CORNER"]
        if os.environ.get("SIGNOFF_VDD"):
            vdd = float(os.environ["SIGNOFF_VDD"])
        elif corner in CORNERS:
            vdd = CORNERS[corner][1]
        else:
            raise SetupError(f"corner {corner} is not one of ours and SIGNOFF_VDD is not set")
        return Environment(
            Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(),
            corner,
            vdd,
        )

    run = getattr(args, "run", None)
    if run is None:
        raise ValueError("a hand run needs --run FOLDER (signoff's variables are not set)")
    corner = getattr(args, "corner", None) or "tt"
    work_dir = prepare_run_dir(run)
    header = corner_header(corner)
    coil = Path(root, "analog", "vco_coil.spice")
    if coil.is_file():
        header += f".include {coil.resolve()}\n"
    (work_dir / "header.spice").write_text(header)
    (work_dir / "netlist.spice").write_text(leaf_netlist(root))
    return Environment(work_dir / "header.spice", work_dir / "netlist.spice", work_dir, corner, CORNERS[corner][1])


def prepare_run_dir(folder, kit=KIT):
    """Run folder with the kit's ngspice start-up file, limited to one thread."""
    source = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise KitError(f"kit {kit} has no {source}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(f"{text}\nset num_threads=1\n")
    return folder


def failed_measures(text):
    """Names of the measures that ngspice reports as failed, in lower case."""
    names = []
    for line in text.splitlines():
        match = _FAILED_MEASURE.match(line.strip())
        if match:
            names.append((match[1] or match[2]).lower())
    return list(dict.fromkeys(names))


def log_errors(text, may_fail=()):
    """Lines of an ngspice log that void its run; warnings are never among them.

    A failed measure counts too, unless its name is in may_fail.
    """
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith("warning"):
            continue
        measure = _FAILED_MEASURE.match(line)
        if measure and (measure[1] or measure[2]).lower() in allowed:
            continue
        if measure or _ERROR.search(line):
            found.append(line[:200])
    return found


def run_ngspice(deck_path, cwd, log_path, may_fail=(), executable="ngspice"):
    """Run a deck in batch mode and return its log; raise NgspiceError on any failure."""
    command = [executable, "-b", str(deck_path)]
    # Line-buffer stdout so that a message on stderr cannot land inside a printed number.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    environment = dict(os.environ, PDK=KIT)
    log_path = Path(log_path)
    with log_path.open("w") as log:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")

    problems = log_errors(text, may_fail)
    if done.returncode != 0:
        problems.insert(0, f"ngspice exited with code {done.returncode}")
    if problems:
        raise NgspiceError(f"{deck_path} failed (log {log_path}): " + "; ".join(problems[:3]))
    return text


def parse_figures(text):
    """{name: value} of the lines 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures
