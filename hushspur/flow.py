"""Readers of the OpenROAD flow's and KLayout DRC's reports for the flow bench."""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(RuntimeError):
    """A report is missing, or says something the reader does not expect."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def path_slacks(path, check, corner):
    """Slacks of every path in one report_checks report, held to its check and corner.

    check is "max" (setup) or "min" (hold). Every path must name that check and
    corner, and end on a slack line.
    """
    if check not in ("max", "min"):
        raise ValueError(f"check must be max or min, not {check}")
    text = _text(path)
    if "No paths found" in text:
        raise ReportError(f"{path}: no paths found")
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError(f"{path}: no path in the report")
    slacks = []
    for block in blocks:
        kind = re.search(r"^Path Type:\s*(\S+)", block, re.MULTILINE)
        scene = re.search(r"^(?:Corner|Scene):\s*(\S+)", block, re.MULTILINE)
        slack = re.search(rf"^\s*({_NUMBER})\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not (kind and scene and slack):
            raise ReportError(f"{path}: a path without its type, corner or slack")
        if kind.group(1) != check:
            raise ReportError(f"{path}: a {kind.group(1)} path in the {check} report")
        if scene.group(1) != corner:
            raise ReportError(f"{path}: a path at {scene.group(1)} in the {corner} report")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {slack.group(2)}")
        slacks.append(value)
    return slacks


def worst_slack(reports, check):
    """Worst slack over {corner: report path}, with the corner that holds it."""
    if not reports:
        raise ReportError("no corner reports")
    worst = None
    for corner, path in sorted(reports.items()):
        value = min(path_slacks(path, check, corner))
        if worst is None or value < worst[0]:
            worst = (value, corner)
    return worst


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    text = _text(log)
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError(f"{log}: no violation count")
    if "Design has unrouted nets" in text:
        raise ReportError(f"{log}: the design has unrouted nets")
    return int(counts[-1])


def drc_markers(reports):
    """Markers in KLayout report databases, by rule."""
    reports = [Path(path) for path in reports]
    if not reports:
        raise ReportError("no DRC report database")
    counts = {}
    for path in reports:
        try:
            root = ElementTree.fromstring(_text(path))
        except ElementTree.ParseError as error:
            raise ReportError(f"{path}: {error}") from error
        if root.tag != "report-database":
            raise ReportError(f"{path} is not a report database")
        items = root.find("items")
        if items is None:
            raise ReportError(f"{path} has no items section")
        for item in items.findall("item"):
            category = (item.findtext("category") or "").strip().strip("'")
            multiplicity = (item.findtext("multiplicity") or "1").strip()
            if not multiplicity.isdigit():
                raise ReportError(f"{path}: multiplicity {multiplicity!r}")
            counts[category] = counts.get(category, 0) + int(multiplicity)
    return counts


def typical_figures(path):
    """Cell count (fill left out), area (um2) and total power (mW) from the typical report."""
    text = _text(path)
    usage = re.search(r"^Cell type report:.*?^\s*Total\s+(\d+)\s", text, re.MULTILINE | re.DOTALL)
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s", text, re.MULTILINE)
    area = re.search(rf"^Design area ({_NUMBER}) um\^2 ({_NUMBER})% utilization", text, re.MULTILINE)
    power = re.search(
        rf"^Total\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+{_NUMBER}%", text, re.MULTILINE)
    if not (usage and area and power):
        raise ReportError(f"{path}: no cell count, design area or total power")
    return {
        "cells": int(usage.group(1)) - (int(fill.group(1)) if fill else 0),
        "area_um2": float(area.group(1)),
        "utilisation_pct": float(area.group(2)),
        "power_mw": float(power.group(4)) * 1e3,
    }
