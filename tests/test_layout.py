"""Layout script: port labels, the matched devices' drawn widths, and the planted layout faults."""

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds"


def subckt_ports(cell):
    text = (ROOT / f"analog/{cell}.spice").read_text()
    match = re.search(rf"(?m)^\.subckt {cell} (.*)$", text)
    return match[1].split()


def schematic_width(cell, device):
    text = (ROOT / f"analog/{cell}.spice").read_text()
    match = re.search(rf"(?m)^{device} .* w=([0-9.]+)u ", text)
    return float(match[1])


@pytest.fixture(scope="module")
def layout_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("pfd_cp", ROOT / "layout/pfd_cp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["pfd", "cp"])
def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    path = GDS / f"{cell}.gds"
    assert path.exists(), f"{path} is missing: make layout draws it"
    top = gdstk.read_gds(str(path)).top_level()
    assert len(top) == 1
    labels = {label.text for label in top[0].labels if label.layer in (10, 30)}
    assert set(subckt_ports(cell)) <= labels


def test_matched_devices_are_drawn_at_their_schematic_widths(layout_module):
    drawn = defaultdict(float)
    for row in layout_module.cp_layout().rows:
        for island in row.islands:
            for (_gate, device), width in zip(island.gates, island.gate_widths):
                drawn[device] += width
    for device in ("XN1", "XN3", "XN5", "XNb1", "XP1", "XP3", "XN1c", "XN3c", "XP1c", "XP3c", "XP1sw",
                   "XP3sw", "XN1sw", "XN3sw"):
        assert drawn[device] == pytest.approx(schematic_width("cp", device), rel=1e-3), device


def test_mirror_rows_share_one_centroid(layout_module):
    layout = layout_module.cp_layout()
    layout.build()
    for rows in ((0, 1, 2, 3), (8, 9, 10, 11)):
        centres = defaultdict(list)
        for index in rows:
            row = layout.rows[index]
            for x, island in row.placed:
                devices = {device for _gate, device in island.gates if device != "dummy"}
                for device in devices:
                    centres[device].append((row.x + x + island.span() / 2, row.y + island.active_height / 2))
        mirrors = [device for device in centres if device[:3] in ("XN1", "XN3", "XN5", "XNb", "XP1", "XP3")]
        middle_x = sum(x for device in mirrors for x, _ in centres[device]) / sum(len(centres[d]) for d in mirrors)
        middle_y = sum(y for device in mirrors for _, y in centres[device]) / sum(len(centres[d]) for d in mirrors)
        for device in mirrors:
            values = centres[device]
            assert sum(x for x, _ in values) / len(values) == pytest.approx(middle_x, abs=2.0), device
            assert sum(y for _, y in values) / len(values) == pytest.approx(middle_y, abs=1.0), device


@pytest.mark.parametrize("name", ["dn_finger_missing", "dn_mirror_width"])
def test_layout_fault_patches_apply(name):
    patch = ROOT / f"tests/faults/{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
