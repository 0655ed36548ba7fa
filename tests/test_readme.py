"""Every make command of the README, dry-run in a fresh clone, builds what its runs need."""

import os
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# bench scripts that run a program of the model build, and the program each runs
MODEL_PROGRAMS = {
    "benches/loop.py": "hushspur_model",
    "benches/model.py": "hushspur_model",
    "benches/logic.py": "logic_bench",
}

# options of signoff sim and signoff run that take a value
SIGNOFF_VALUE_OPTIONS = {"-D", "-j", "--out", "--corner", "--samples", "--at", "--seed", "--only", "--early"}


def readme_commands(text):
    commands = re.findall(r"`(make(?:\s[^`]*)?)`", text)
    for block in re.findall(r"```[a-z]*\n(.*?)```", text, re.S):
        commands += [line for line in block.splitlines() if line.strip().startswith("make ")]
    return list(dict.fromkeys(" ".join(command.split()) for command in commands))


COMMANDS = readme_commands((ROOT / "README.md").read_text())


def make_arguments(command):
    """Options and goals after make, and the goals alone."""
    words = shlex.split(command)[1:]
    goals, options = [], []
    index = 0
    while index < len(words):
        word = words[index]
        if word in ("-f", "-C"):
            options += words[index:index + 2]
            index += 2
            continue
        if word.startswith("-") or "=" in word:
            options.append(word)
        else:
            goals.append(word)
        index += 1
    return options + goals, goals


# configurations

def load_config(clone, name):
    """A signoff configuration with its includes: cells with their extracted netlists, and benches."""
    data = tomllib.loads((clone / name).read_text())
    config = {"vars": {}, "library": {}, "cell": [], "bench": []}
    if "include" in data:
        for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            inner = load_config(clone, included)
            for key in ("vars", "library"):
                config[key].update(inner[key])
            config["cell"] += inner["cell"]
            config["bench"] += inner["bench"]
    config["vars"].update(data.get("vars", {}))
    config["library"].update(data.get("library", {}))
    config["cell"] += data.get("cell", [])
    config["bench"] += data.get("bench", [])
    return config


def extracted_cells(config):
    """Cells simulated from an extracted netlist under build/, which only make extract writes."""
    found = set()
    names = config["library"].get("cells", [])
    pattern = config["library"].get("extracted")
    for name in names:
        path = pattern
        for cell in config["cell"]:
            if cell.get("name") == name and "extracted" in cell:
                path = cell["extracted"]
        if not path:
            continue
        for key, value in config["vars"].items():
            path = path.replace(f"${key}", str(value))
        path = path.replace("{cell}", name)
        if path.startswith("build/"):
            found.add(name)
    return found


def deck_cells(clone, deck, names):
    """Cells of the library that a deck instantiates."""
    found = set()
    for line in (clone / deck).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found |= {word for word in words[1:] if "=" not in word} & set(names)
    return found


def bench_needs(clone, config, bench, schematic):
    needs = set()
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if "deck" in bench and not cells:
        cells = deck_cells(clone, bench["deck"], config["library"].get("cells", []))
    if not schematic:
        needs |= {f"extraction:{cell}" for cell in set(cells) & extracted_cells(config)}
    words = shlex.split(bench.get("command", ""))
    for word in words:
        if word in MODEL_PROGRAMS:
            needs.add(f"program:{MODEL_PROGRAMS[word]}")
    return needs


def signoff_needs(clone, words, text):
    """What a signoff sim or signoff run command needs, from its configuration's benches."""
    action = words[1]
    positional = []
    index = 2
    while index < len(words):
        if words[index] in SIGNOFF_VALUE_OPTIONS:
            index += 2
            continue
        if not words[index].startswith("-"):
            positional.append(words[index])
        index += 1
    schematic = "--schematic" in words
    if not positional:
        return set()

    # signoff run inside a shell loop names its configuration by a variable
    configs = [positional[0]]
    if positional[0].startswith("$"):
        configs = [word for word in re.findall(r"\S+\.toml", text) if not word.endswith(".limits.toml")]
    needs = set()
    for name in configs:
        config = load_config(clone, name)
        benches = config["bench"]
        if action == "sim":
            benches = [bench for bench in benches if bench["name"] in positional[1:]]
        for bench in benches:
            needs |= bench_needs(clone, config, bench, schematic)
    return needs


def crossings_needs(clone):
    """What the crossings runner needs, from the benches it runs."""
    source = (clone / "crossings" / "run.py").read_text()
    needs = set()
    for name, bench in re.findall(r'Bench\(\s*"[^"]+",\s*"([^"]+\.toml)",\s*"([^"]+)"', source):
        config = load_config(clone, name)
        for entry in config["bench"]:
            if entry["name"] == bench:
                needs |= bench_needs(clone, config, entry, schematic=False)
    return needs


# dry run

def logical_lines(output):
    lines, current = [], ""
    for line in output.splitlines():
        if re.match(r"make(\[\d+\])?: (Entering|Leaving) directory", line):
            continue
        current += line + "\n"
        if not line.endswith("\\"):
            lines.append(current.strip())
            current = ""
    if current.strip():
        lines.append(current.strip())
    return lines


def statements(text):
    """Each simple command of a recipe line, as words, with shell syntax around it dropped."""
    text = text.replace("\\\n", " ")
    for piece in re.split(r"&&|\|\||;|\||\bthen\b|\bdo\b|\belse\b|\(|\)|\{|\}", text):
        try:
            words = shlex.split(piece, comments=False)
        except ValueError:
            words = piece.split()
        if words:
            yield words


def needs_and_makes(clone, text):
    """Each simple command of a recipe line with what it needs, and what the line makes."""
    needs, makes = [], set()
    for words in statements(text):
        command = " ".join(words)
        wanted = set()
        if words[0] == "signoff" and len(words) > 1 and words[1] in ("sim", "run"):
            wanted |= signoff_needs(clone, words, text)
            if words[1] == "sim" and "flow" in words[2:]:
                makes.add("flow")
        if "merge_fingers.py" in command and "build/extracted/merged/" in text:
            makes |= {f"extraction:{cell}" for cell in ("pfd", "cp") if re.search(rf"\b{cell}\b", text)}
        output = re.search(r"-o build/model/(\w+)(?:\s|$)", command)
        if output:
            makes.add(f"program:{output[1]}")
        for word in words:
            program = re.fullmatch(r"(?:\./)?build/model/(\w+)", word)
            if program and word == words[0]:
                wanted.add(f"program:{program[1]}")
            if word in MODEL_PROGRAMS and "--params-only" not in words:
                wanted.add(f"program:{MODEL_PROGRAMS[word]}")
            if word == "crossings/run.py":
                wanted |= crossings_needs(clone)
        if "benches/flow.py" in words and "--drc-extra" in words:
            wanted.add("flow")
        needs.append((command, wanted))
    return needs, makes


def clean_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES"):
        environment.pop(name, None)
    return environment


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed to dry-run the README's commands in a fresh clone")
    folder = tmp_path_factory.mktemp("readme") / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(folder)], check=True, capture_output=True)

    # the working tree's changes to tracked files, so that the test judges what would be committed
    diff = subprocess.run(["git", "diff", "HEAD", "--binary"], cwd=ROOT, check=True, capture_output=True).stdout
    if diff:
        subprocess.run(["git", "apply", "--whitespace=nowarn", "-"], cwd=folder, input=diff, check=True,
                       capture_output=True)
    assert not (folder / "build").exists()
    return folder


def dry_run(clone, command):
    arguments, goals = make_arguments(command)
    done = subprocess.run(["make", "-n", *arguments], cwd=clone, capture_output=True, text=True,
                          env=clean_environment())
    return done, goals


def test_readme_names_make_commands():
    assert "make lock" in COMMANDS, f"no `make lock` among the README's commands: {COMMANDS}"
    assert len(COMMANDS) >= 10, f"only {len(COMMANDS)} make commands read from README.md"


@pytest.mark.parametrize("command", COMMANDS)
def test_command_exists(clone, command):
    done, goals = dry_run(clone, command)
    assert "No rule to make target" not in done.stderr, done.stderr
    assert done.returncode == 0, f"`{command}` dry run exit {done.returncode}: {done.stderr[-2000:]}"


@pytest.mark.parametrize("command", COMMANDS)
def test_command_builds_what_it_needs(clone, command):
    done, _ = dry_run(clone, command)
    assert done.returncode == 0, f"`{command}` dry run exit {done.returncode}: {done.stderr[-2000:]}"
    built, missing = set(), []
    for text in logical_lines(done.stdout):
        needs, makes = needs_and_makes(clone, text)
        for statement, wanted in needs:
            missing += [f"{need} is not built before: {statement[:160]}" for need in sorted(wanted - built)]
        built |= makes
    assert not missing, f"`{command}` on a fresh clone lacks a prerequisite:\n" + "\n".join(missing)
