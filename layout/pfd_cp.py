#!/usr/bin/env python3
"""Layout of the PFD and the ratioed charge pump, drawn as the two leaf cells pfd and cp."""

import argparse
import os
import statistics
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# GDS layer and datatype of each drawing layer, and the pin and text purposes of the metals
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN = {"metal2": (10, 2), "metal3": (30, 2)}
TEXT = {"metal2": (10, 25), "metal3": (30, 25)}

# kit layout rules that the drawing below rests on (um)
CONT = 0.16
CONT_PITCH = 0.36
CONT_TO_GATE = 0.11
ACTIV_OVER_CONT = 0.07
POLY_OVER_CONT = 0.07
POLY_END = 0.18
POLY_TO_ACTIV = 0.07
VIA = 0.19
VIA_END = 0.05
METAL_PAD = 0.40
TOP_VIA = 0.42
TOP_METAL = 1.64

# row geometry
END_DIFF = ACTIV_OVER_CONT + CONT + CONT_TO_GATE
INNER_DIFF = CONT + 2 * CONT_TO_GATE
# a stepped drain: the contact's part at the wider width, then the narrower gate clear of it
STEP_DIFF = CONT_TO_GATE + CONT + ACTIV_OVER_CONT + 0.20
SPINE = ACTIV_OVER_CONT + CONT / 2
SPINE_CLEAR = 0.55
DOGBONE = CONT + 2 * ACTIV_OVER_CONT
COLUMN = 0.21
COLUMN_TOP = 0.02
GATE_PAD = 0.26
GATE_PAD_GAP = 0.18
POLY_PAD = CONT + 2 * POLY_OVER_CONT
TRACK = 0.24
TRACK_PITCH = 0.48
TRACK_END = VIA / 2 + VIA_END
GATE_TRACK_0 = 0.40
SD_TRACK_0 = 0.30
ISLAND_SPACE = 0.30
TAP = 0.36
TAP_GAP = 0.60
SPINE_TAP_GAP = 2.0
TAP_VIA_PITCH = 2.0
ROW_GAP = 0.80
PSD_MARGIN = 0.18
GATE_PSD = 0.30
METAL_AREA = 0.144
METAL1_AREA = 0.10
WELL_MARGIN = 0.40
TRUNK_MARGIN = 0.30
CAP_SPACE = 3.6
BOTTOM_DROP = 1.6
TOP_DROP = 2.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One cell being drawn: rectangles by layer name, and port labels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def port(self, layer, net, x0, y0, x1, y1):
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))
        centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        for purpose in (PIN, TEXT):
            number, datatype = purpose[layer]
            self.cell.add(gdstk.Label(net, centre, layer=number, texttype=datatype))


class Island:
    """One diffusion chain: net, gate, net, gate, ..., net, where a gate is (net, device name).

    A gate may also be (net, device name, width, length), so that a mirror finger and its cascode
    finger share one drain diffusion while each keeps its own size: the diffusion steps down from
    the wider channel to the narrower one, and all channels are aligned at the bottom. A net in
    taps is contacted by a single contact at the bottom of each of its diffusions and joined on a
    Metal2 spine along the bottom of the row, for an inner node that carries no current of its own
    through the contact. With top, the narrower channels are aligned at the top instead, so that
    their outputs and gates stay far from the spine.

    A dummy finger has its gate and both diffusions on one net: it is drawn like any other and
    is off, and LVS drops it as a shorted device.
    """

    def __init__(self, width, length, *items, taps=(), top=False):
        self.diffusions = list(items[0::2])
        gates = list(items[1::2])
        assert len(self.diffusions) == len(gates) + 1
        self.gates = [gate[:2] for gate in gates]
        self.gate_widths = [gate[2] if len(gate) > 2 else width for gate in gates]
        self.gate_lengths = [gate[3] if len(gate) > 2 else length for gate in gates]
        self.width = max(self.gate_widths)
        self.length = length
        self.taps = set(taps)
        self.top = top

    def base(self, height):
        """Bottom of a channel or diffusion of this height: narrower ones hang from the top if top."""
        return self.active_height - max(height, DOGBONE) if self.top else 0.0

    @property
    def narrow(self):
        return self.width < DOGBONE

    @property
    def end_diff(self):
        # a narrow channel gets contact boxes at its ends, and the gate keeps its spacing to them
        return DOGBONE + POLY_TO_ACTIV if self.narrow else END_DIFF

    @property
    def active_height(self):
        return max(self.width, DOGBONE)

    def inner(self, index):
        """Length of the diffusion after gate index, and whether it steps down or up."""
        left, right = self.gate_widths[index], self.gate_widths[index + 1]
        if abs(left - right) < 1e-9:
            return INNER_DIFF, 0
        return STEP_DIFF, (1 if left > right else -1)

    def span(self):
        inner = sum(self.inner(index)[0] for index in range(len(self.gates) - 1))
        return 2 * self.end_diff + sum(self.gate_lengths) + inner

    def segments(self, x):
        """Each diffusion as (net, contact x, height, left edge, right edge), and each gate as
        (net, centre, width, length), from the island's left edge at x."""
        diffusions, gates = [], []
        gate_x = x + self.end_diff
        diffusions.append((self.diffusions[0], x + ACTIV_OVER_CONT + CONT / 2, max(self.gate_widths[0], DOGBONE),
                           x, gate_x))
        for index, (net, _device) in enumerate(self.gates):
            length = self.gate_lengths[index]
            gates.append((net, gate_x + length / 2, self.gate_widths[index], length))
            gate_x += length
            if index + 1 < len(self.gates):
                size, step = self.inner(index)
                if step > 0:
                    centre = gate_x + CONT_TO_GATE + CONT / 2
                elif step < 0:
                    centre = gate_x + size - CONT_TO_GATE - CONT / 2
                else:
                    centre = gate_x + size / 2
                height = max(self.gate_widths[index], self.gate_widths[index + 1], DOGBONE)
                diffusions.append((self.diffusions[index + 1], centre, height, gate_x, gate_x + size))
                gate_x += size
        right = x + self.span()
        diffusions.append((self.diffusions[-1], right - ACTIV_OVER_CONT - CONT / 2,
                           max(self.gate_widths[-1], DOGBONE), gate_x, right))
        return diffusions, gates

    def terminals(self, x):
        """Source/drain column and gate centres, from the island's left edge at x."""
        diffusions, gates = self.segments(x)
        return [(net, cx) for net, cx, *_ in diffusions], [(net, gx) for net, gx, *_ in gates]


class Row:
    """Islands of one device type on one baseline, with their tap rail below.

    Source and drain nets leave on Metal1 columns to Metal2 tracks over and below the islands,
    gates through poly pads to tracks above them. Nets join between rows on Metal3 trunks.
    """

    def __init__(self, kind, tap, islands, gap=ISLAND_SPACE):
        self.kind = kind
        self.tap = tap
        self.islands = islands
        self.gap = gap
        self.x = 0.0
        self.y = 0.0

    def plan(self, routed):
        self.columns, self.gate_pads, self.placed = [], [], []
        x = 0.0
        for island in self.islands:
            diffusions, gates = island.segments(x)
            self.columns += [(net, cx, height, island) for net, cx, height, _, _ in diffusions]
            self.gate_pads += [(net, gx, width, length, island) for net, gx, width, length in gates]
            self.placed.append((x, island))
            x += island.span() + self.gap
        self.length = x - self.gap
        self.sd_nets = sorted({net for net, _, _, island in self.columns
                               if net in routed and net not in island.taps})
        self.gate_nets = sorted({net for net, *_ in self.gate_pads if net in routed})
        self.low = min(island.active_height for island in self.islands)
        self.high = max(island.active_height for island in self.islands)
        self.tracks = {net: self.low - SD_TRACK_0 - TRACK_PITCH * index for index, net in enumerate(self.sd_nets)}
        if any(island.taps for island in self.islands):
            # In a row of stacks, each net's track must lie on all its columns, which span different
            # heights: the tracks are dealt out from the top, the nets whose columns end highest first.
            ranges = {}
            for net, _, height, island in self.columns:
                if net in self.sd_nets:
                    floor = island.base(height)
                    low, high = ranges.get(net, (-float("inf"), float("inf")))
                    ranges[net] = (max(low, floor), min(high, floor + height - SD_TRACK_0))
            # twice the pitch where the row has room for it
            for pitch in (2 * TRACK_PITCH, TRACK_PITCH):
                y, tracks = float("inf"), {}
                for net in sorted(self.sd_nets, key=lambda name: (-ranges[name][1], -ranges[name][0], name)):
                    y = min(y - pitch, ranges[net][1])
                    tracks[net] = y
                if (all(tracks[net] >= ranges[net][0] + SD_TRACK_0 for net in tracks)
                        and min(tracks.values()) - TRACK / 2 >= SPINE + TRACK / 2 + 0.21):
                    break
            else:
                raise RuntimeError("no room for the tracks of a row of stacks")
            self.tracks = tracks
        lowest_track = min(self.tracks.values(), default=self.low - SD_TRACK_0)
        # a spine keeps clear of the tap rail's Metal2, which it would otherwise couple to along the row
        gap = SPINE_TAP_GAP if any(island.taps for island in self.islands) else TAP_GAP
        self.bottom = min(-POLY_END, lowest_track - TRACK / 2) - gap - TAP
        # the gate tracks of a row of stacks run its whole length, so they keep twice the pitch
        self.gate_pitch = 2 * TRACK_PITCH if any(island.taps for island in self.islands) else TRACK_PITCH
        self.top = self.high + GATE_TRACK_0 + self.gate_pitch * max(len(self.gate_nets) - 1, 0) + TRACK / 2
        self.height = self.top - self.bottom

    def sd_track(self, net):
        return self.y + self.tracks[net]

    def gate_track(self, net):
        return self.y + self.high + GATE_TRACK_0 + self.gate_pitch * self.gate_nets.index(net)

    def tap_track(self):
        return self.y + self.bottom + TAP / 2

    def draw(self, sheet, bands):
        x0, y0 = self.x, self.y
        for x, island in self.placed:
            draw_island(sheet, x0 + x, y0, island, self.kind)
        for net, cx, height, island in self.columns:
            if net in island.taps:
                # one contact at the bottom, straight up to the spine
                spine = y0 + SPINE
                sheet.rect("metal1", x0 + cx - GATE_PAD / 2, spine - VIA / 2 - VIA_END,
                           x0 + cx + GATE_PAD / 2, spine - VIA / 2 - VIA_END + 0.36)
                sheet.square("via1", x0 + cx, spine, VIA)
                bands.setdefault(net, {}).setdefault(spine, []).append(x0 + cx)
                continue
            floor = island.base(height)
            top = y0 + floor + height - COLUMN_TOP
            bottom = y0 + floor + contact_floor(island, floor) - VIA_END
            if net in self.sd_nets:
                track = self.sd_track(net)
                bottom = min(bottom, track - TRACK_END)
                sheet.square("via1", x0 + cx, track, VIA)
                bands.setdefault(net, {}).setdefault(track, []).append(x0 + cx)
            bottom = min(bottom, top - METAL1_AREA / COLUMN)
            sheet.rect("metal1", x0 + cx - COLUMN / 2, bottom, x0 + cx + COLUMN / 2, top)
        for net, gx, width, length, island in self.gate_pads:
            base = y0 + island.base(width) + max(width, DOGBONE)
            pad = max(POLY_PAD, length)
            sheet.rect("gatpoly", x0 + gx - length / 2, base, x0 + gx + length / 2, base + GATE_PAD_GAP)
            sheet.rect("gatpoly", x0 + gx - pad / 2, base + GATE_PAD_GAP - 0.02,
                       x0 + gx + pad / 2, base + GATE_PAD_GAP - 0.02 + POLY_PAD)
            contact_y = base + GATE_PAD_GAP - 0.02 + POLY_PAD / 2
            sheet.square("cont", x0 + gx, contact_y, CONT)
            top = contact_y + CONT / 2 + VIA_END
            if net in self.gate_nets:
                track = self.gate_track(net)
                top = max(top, track + TRACK_END)
                sheet.square("via1", x0 + gx, track, VIA)
                bands.setdefault(net, {}).setdefault(track, []).append(x0 + gx)
            sheet.rect("metal1", x0 + gx - GATE_PAD / 2, contact_y - CONT / 2 - VIA_END,
                       x0 + gx + GATE_PAD / 2, max(top, contact_y - CONT / 2 - VIA_END + 0.36))
        self.draw_tap(sheet, bands)
        if self.kind == "p":
            sheet.rect("nwell", x0 - WELL_MARGIN - 0.3, y0 + self.bottom - WELL_MARGIN,
                       x0 + self.length + WELL_MARGIN + 0.3, y0 + self.top + WELL_MARGIN)

    def draw_tap(self, sheet, bands):
        x0, x1 = self.x - 0.3, self.x + self.length + 0.3
        y = self.tap_track()
        sheet.rect("activ", x0, y - TAP / 2, x1, y + TAP / 2)
        if self.kind == "n":
            sheet.rect("psd", x0 - PSD_MARGIN, y - TAP / 2 - PSD_MARGIN, x1 + PSD_MARGIN,
                       y + TAP / 2 + PSD_MARGIN)
        count = int((x1 - x0 - 2 * ACTIV_OVER_CONT - CONT) / CONT_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            sheet.square("cont", start + index * CONT_PITCH, y, CONT)
        sheet.rect("metal1", x0, y - TRACK / 2 - 0.01, x1, y + TRACK / 2 + 0.01)
        vias = max(int((x1 - x0 - 1.0) / TAP_VIA_PITCH) + 1, 1)
        xs = [x0 + 0.5 + index * (x1 - x0 - 1.0) / max(vias - 1, 1) for index in range(vias)]
        for x in xs:
            sheet.square("via1", x, y, VIA)
        bands.setdefault(self.tap, {}).setdefault(y, []).extend(xs)


def contact_floor(island, floor=0.0):
    """Height of the lowest contacts of a column over its floor: in an island with a spine they stay
    above it."""
    return max(ACTIV_OVER_CONT, SPINE_CLEAR - floor) if island.taps else ACTIV_OVER_CONT


def draw_island(sheet, x, y, island, kind):
    width, height = island.span(), island.active_height
    diffusions, gates = island.segments(x)
    if island.narrow:
        channel = (height - island.width) / 2
        sheet.rect("activ", x, y + channel, x + width, y + channel + island.width)
        sheet.rect("activ", x, y, x + DOGBONE, y + height)
        sheet.rect("activ", x + width - DOGBONE, y, x + width, y + height)
    else:
        # each channel with its diffusions, the wider one of a stepped drain over its contact only
        for index, (_net, gx, gate_width, length) in enumerate(gates):
            left, right = diffusions[index][3], diffusions[index + 1][4]
            contact_part = CONT_TO_GATE + CONT + ACTIV_OVER_CONT
            if index > 0 and island.gate_widths[index - 1] < gate_width - 1e-9:
                left = gx - length / 2 - contact_part
            if index + 1 < len(gates) and island.gate_widths[index + 1] < gate_width - 1e-9:
                right = gx + length / 2 + contact_part
            floor = y + island.base(gate_width)
            sheet.rect("activ", left, floor, right, floor + gate_width)
    for net, cx, column_height, _, _ in diffusions:
        if net in island.taps:
            sheet.square("cont", cx, y + SPINE, CONT)
            continue
        floor = island.base(column_height)
        span, first = column_height, contact_floor(island, floor)
        count = max(int((span - first - ACTIV_OVER_CONT - CONT) / CONT_PITCH) + 1, 1)
        start = y + floor + (first + span - ACTIV_OVER_CONT) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            sheet.square("cont", cx, start + index * CONT_PITCH, CONT)
    for _net, gx, gate_width, length in gates:
        floor = y + island.base(gate_width)
        top = y + (height if island.narrow else island.base(gate_width) + gate_width)
        sheet.rect("gatpoly", gx - length / 2, floor - POLY_END, gx + length / 2, top)
    if kind == "p":
        sheet.rect("psd", x - GATE_PSD, y - GATE_PSD, x + width + GATE_PSD,
                   y + height + GATE_PAD_GAP + POLY_PAD + GATE_PSD)


class Capacitor:
    """A kit MIM capacitor above or below the rows, or at (x, y) with its plates facing down."""

    def __init__(self, name, top, bottom, side, place="above"):
        self.name = name
        self.top = top
        self.bottom = bottom
        self.side = side
        self.place = place


class Layout:
    """Rows stacked from the bottom, capacitors above them, nets joined on trunks, and ports."""

    def __init__(self, name, ports, rows, capacitors=(), row_x=None, centred=(), quiet=()):
        self.sheet = Sheet(name)
        self.centred = centred
        self.quiet = set(quiet)
        self.ports = ports
        self.rows = rows
        self.capacitors = capacitors
        self.row_x = row_x or {}

    def terminal_counts(self):
        counts = {}
        for row in self.rows:
            for island in row.islands:
                for net in island.diffusions + [gate for gate, _ in island.gates]:
                    counts[net] = counts.get(net, 0) + 1
            counts[row.tap] = counts.get(row.tap, 0) + 2
        for capacitor in self.capacitors:
            for net in (capacitor.top, capacitor.bottom):
                counts[net] = counts.get(net, 0) + 2
        return counts

    def build(self):
        counts = self.terminal_counts()
        routed = {net for net, count in counts.items() if count > 1} | set(self.ports)
        for row in self.rows:
            row.plan(routed)
        middle = {}
        for group in self.centred:
            widest = max(self.rows[index].length for index in group)
            middle.update({index: snap((widest - self.rows[index].length) / 2) for index in group})
        y = 0.0
        for index, row in enumerate(self.rows):
            row.x = self.row_x.get(index, middle.get(index, 0.0))
            row.y = snap(y - row.bottom)
            y = row.y + row.top + ROW_GAP
        bands = {}
        for row in self.rows:
            row.draw(self.sheet, bands)
        fixed = self.draw_capacitors(y, bands)
        self.route(bands, fixed)
        return self.sheet.cell

    def draw_capacitors(self, rows_top, bands):
        fixed, library, drawn, columns = {}, {}, [], []
        above, below = 0.0, 0.0
        for capacitor in self.capacitors:
            if capacitor.place == "below":
                x, y, facing = below, self.rows[0].y + self.rows[0].bottom - 4.0 - capacitor.side, "up"
                below += capacitor.side + CAP_SPACE
            elif capacitor.place == "above":
                x, y, facing = above, rows_top + 4.0, "down"
                above += capacitor.side + CAP_SPACE
            else:
                # beside the short middle rows, next to the gates that drive its plates
                (x, y), facing = capacitor.place, "down"
            for other_x, other_y, other_side in drawn:
                if (x < other_x + other_side + CAP_SPACE and other_x < x + capacitor.side + CAP_SPACE
                        and y < other_y + other_side + CAP_SPACE and other_y < y + capacitor.side + CAP_SPACE):
                    raise RuntimeError(f"{capacitor.name} overlaps another capacitor")
            drawn.append((x, y, capacitor.side))

            # each plate's tab slides along its half of the side until its trunk has a column of its own
            at = plate_points(capacitor, x, y, facing)
            chosen = []
            for net, drop, first, last in ((capacitor.bottom, BOTTOM_DROP, 0.8, capacitor.side / 2 - 0.6),
                                           (capacitor.top, TOP_DROP, capacitor.side - 0.56 - TOP_METAL / 2,
                                            capacitor.side / 2 + TOP_METAL / 2)):
                step = 0.5 if last > first else -0.5
                for index in range(int(abs(last - first) / 0.5) + 1):
                    u = first + step * index
                    point = at(u, drop)
                    ys = list(bands.get(net, {})) + [point[1]]
                    if all(abs(point[0] - other) >= TRACK_PITCH or max(ys) + TRACK_MARGIN < low
                           or min(ys) - TRACK_MARGIN > high for other, low, high in columns):
                        break
                else:
                    raise RuntimeError(f"{capacitor.name}: no free column for its {net} trunk")
                columns.append((point[0], min(ys), max(ys)))
                chosen.append(u)
            draw_capacitor(self.sheet, capacitor, x, y, facing, *chosen, fixed, library)
        return fixed

    def route(self, bands, fixed):
        trunks, placed = [], {}
        for net, points in fixed.items():
            ys = list(bands.get(net, {}))
            for x, y in points:
                trunks.append((x, min(ys + [y]), max(ys + [y]), net))
                placed.setdefault(net, []).append(x)
        # the quiet nets' trunks go first, and every other trunk keeps a wider distance from them
        for net in sorted(bands, key=lambda name: (name not in self.quiet, -len(bands[name]), name)):
            if net in placed or len(bands[net]) < 2:
                continue
            xs = [x for group in bands[net].values() for x in group]
            low, high = min(bands[net]), max(bands[net])
            placed[net] = [free_slot(statistics.median(xs), low, high, trunks, net, self.quiet)]
            trunks.append((placed[net][0], low, high, net))
        for index, (x, low, high, net) in enumerate(trunks):
            for other, other_low, other_high, other_net in trunks[index + 1:]:
                if (other_net != net and abs(other - x) < TRACK_PITCH - 1e-6
                        and low - TRACK_MARGIN <= other_high and other_low <= high + TRACK_MARGIN):
                    raise RuntimeError(f"trunks of {net} and {other_net} meet at x = {x:.3f}")
            self.sheet.rect("metal3", x - TRACK / 2, low - TRACK_END, x + TRACK / 2, high + TRACK_END)
        for net, group in bands.items():
            for y, xs in group.items():
                ends = xs + placed.get(net, [])
                left, right = min(ends) - TRACK_END, max(ends) + TRACK_END
                short = max(METAL_AREA / TRACK - (right - left), 0) / 2
                self.sheet.rect("metal2", left - short, y - TRACK / 2, right + short, y + TRACK / 2)
                for x in placed.get(net, []):
                    self.sheet.square("via2", x, y, VIA)
        for net in self.ports:
            if net in placed:
                x = placed[net][0]
                y = min(bands[net]) if net in bands else fixed[net][0][1]
                self.sheet.port("metal3", net, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
            else:
                y, xs = next(iter(bands[net].items()))
                self.sheet.port("metal2", net, xs[0] - TRACK / 2, y - TRACK / 2, xs[0] + TRACK / 2,
                                y + TRACK / 2)


def free_slot(x, low, high, trunks, net=None, quiet=()):
    """The trunk position nearest x whose span clears every trunk already placed."""
    base = round(x / TRACK_PITCH) * TRACK_PITCH

    def pitch(other_net):
        return QUIET_PITCH if net in quiet or other_net in quiet else TRACK_PITCH

    for step in range(400):
        for candidate in ((base + step * TRACK_PITCH, base - step * TRACK_PITCH) if step else (base,)):
            clear = all(abs(candidate - other) >= pitch(other_net) - 1e-6
                        or high + TRACK_MARGIN < other_low or low - TRACK_MARGIN > other_high
                        for other, other_low, other_high, other_net in trunks)
            if clear:
                return snap(candidate)
    raise RuntimeError("no free trunk position")


TRACK_MARGIN = 0.5
QUIET_PITCH = 3 * TRACK_PITCH


def kit_cmim(side, library):
    """The kit's cap_cmim PCell at one side length, read back into gdstk."""
    name = f"cmim_{round(side * 1000)}"
    if name in library:
        return library[name]
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib
    if pya.Library.library_by_name("SG13_dev") is None:
        sg13g2_pycell_lib.PyCellLib().register("SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, name + ".gds")
        top.write(path)
        cell = gdstk.read_gds(path).cells[0]
    keep = {LAYER[layer] for layer in ("metal5", "topmetal1")} | {(36, 0), (129, 0)}
    cell.filter([key for key in {(p.layer, p.datatype) for p in cell.polygons} if key not in keep],
                remove=True)
    cell.remove(*cell.labels)
    library[name] = cell
    return cell


def plate_points(capacitor, x, y, facing):
    """Where a plate's via stack lands for a tab at u along the plates' side."""
    side = capacitor.side

    def at(u, v):
        if facing == "down":
            return x + u, y - v
        if facing == "up":
            return x + u, y + side + v
        return x - v, y + u

    return at


def draw_capacitor(sheet, capacitor, x, y, facing, bottom_u, top_u, fixed, library):
    """The capacitor with its lower-left corner at (x, y), its plates leaving on the side facing.

    The bottom plate leaves from a Metal5 tab, the top plate from a TopMetal1 tab through TopVia1
    to a Metal5 island, each down a via stack to the end of a Metal3 trunk.
    """
    sheet.cell.add(gdstk.Reference(kit_cmim(capacitor.side, library), (snap(x), snap(y))))
    at = plate_points(capacitor, x, y, facing)

    def box(layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = at(u0, v0), at(u1, v1)
        sheet.rect(layer, x0, y0, x1, y1)

    # bottom plate
    box("metal5", bottom_u - METAL_PAD / 2, -0.6, bottom_u + METAL_PAD / 2, BOTTOM_DROP + METAL_PAD / 2)
    point = at(bottom_u, BOTTOM_DROP)
    stack_down(sheet, *point)
    fixed.setdefault(capacitor.bottom, []).append(tuple(map(snap, point)))

    # top plate
    box("topmetal1", top_u - TOP_METAL / 2, -0.66, top_u + TOP_METAL / 2, TOP_DROP + 0.7)
    point = at(top_u, TOP_DROP)
    sheet.square("topvia1", *point, TOP_VIA)
    sheet.square("metal5", *point, 1.0)
    stack_down(sheet, *point)
    fixed.setdefault(capacitor.top, []).append(tuple(map(snap, point)))


def stack_down(sheet, x, y):
    """Vias from Metal5 down to a Metal3 pad at (x, y), as narrow as the trunk it ends."""
    for via, metal in (("via4", "metal4"), ("via3", "metal3")):
        sheet.square(via, x, y, VIA)
        if metal == "metal3":
            sheet.rect(metal, x - TRACK / 2, y - METAL_PAD / 2, x + TRACK / 2, y + METAL_PAD / 2)
        else:
            sheet.square(metal, x, y, METAL_PAD)


# PFD

def dff_islands(side, clock, q):
    """Both halves of one flip-flop (analog/pfd.spice, pfd_dff): nmos islands, pmos islands."""
    n1, n2, n3, n4, qb = (f"{side}_{name}" for name in ("n1", "n2", "n3", "n4", "qb"))
    clear = "clear_n"
    nmos = [
        Island(1.0, 0.13, n1, (n4, "x1.Xna"), f"{side}_x1_mid", (n2, "x1.Xnb"), "vss"),
        Island(1.5, 0.13, n2, (n1, "x2.Xna"), f"{side}_x2_mid1", (clock, "x2.Xnb"), f"{side}_x2_mid2",
               (clear, "x2.Xnc"), "vss"),
        Island(1.5, 0.13, n3, (n2, "x3.Xna"), f"{side}_x3_mid1", (clock, "x3.Xnb"), f"{side}_x3_mid2",
               (n4, "x3.Xnc"), "vss"),
        Island(1.0, 0.13, n4, (n3, "x4.Xna"), f"{side}_x4_mid", (clear, "x4.Xnb"), "vss"),
        Island(2.0, 0.13, "vss", (qb, "x5.Xnb"), f"{side}_x5_mid", (n2, "x5.Xna"), q, (n2, "x5.Xna"),
               f"{side}_x5_mid", (qb, "x5.Xnb"), "vss"),
        Island(1.5, 0.13, qb, (q, "x6.Xna"), f"{side}_x6_mid1", (n3, "x6.Xnb"), f"{side}_x6_mid2",
               (clear, "x6.Xnc"), "vss"),
    ]
    pmos = [
        Island(1.0, 0.13, n1, (n4, "x1.Xpa"), "vdd", (n2, "x1.Xpb"), n1),
        Island(1.0, 0.13, n2, (n1, "x2.Xpa"), "vdd", (clock, "x2.Xpb"), n2),
        Island(2.0, 0.13, n2, (clear, "x2.Xpc"), "vdd", (clear, "x2.Xpc"), n2),
        Island(1.0, 0.13, n3, (n2, "x3.Xpa"), "vdd", (clock, "x3.Xpb"), n3, (n4, "x3.Xpc"), "vdd"),
        Island(1.0, 0.13, n4, (n3, "x4.Xpa"), "vdd", (clear, "x4.Xpb"), n4),
        Island(2.0, 0.13, "vdd", (n2, "x5.Xpa"), q, (qb, "x5.Xpb"), "vdd", (qb, "x5.Xpb"), q,
               (n2, "x5.Xpa"), "vdd"),
        Island(1.0, 0.13, qb, (q, "x6.Xpa"), "vdd", (n3, "x6.Xpb"), qb),
        Island(2.0, 0.13, qb, (clear, "x6.Xpc"), "vdd", (clear, "x6.Xpc"), qb),
    ]
    return nmos, pmos


def buffer_islands(side, q, sharp, out):
    """Reset buffer (pfd_reset_buffer) and output buffer (pfd_inv, pfd_driver) of one side."""
    mid, out_b = f"{side}_reset_mid", f"{side}_b"
    nmos = [
        Island(2.0, 0.13, mid, (q, "resetbuf.Xn1"), "vss", (mid, "resetbuf.Xn2"), sharp,
               (mid, "resetbuf.Xn2"), "vss"),
        Island(0.5, 0.13, out_b, (q, "buf1.Xn"), "vss"),
        Island(2.0, 0.13, out, (out_b, "buf2.Xn"), "vss"),
    ]
    pmos = [
        Island(2.0, 0.13, "vdd", (q, "resetbuf.Xp1"), mid, (q, "resetbuf.Xp1"), "vdd",
               (mid, "resetbuf.Xp2"), sharp, (mid, "resetbuf.Xp2"), "vdd", (mid, "resetbuf.Xp2"), sharp,
               (mid, "resetbuf.Xp2"), "vdd"),
        Island(1.0, 0.13, out_b, (q, "buf1.Xp"), "vdd"),
        Island(2.0, 0.13, "vdd", (out_b, "buf2.Xp"), out, (out_b, "buf2.Xp"), "vdd"),
    ]
    return nmos, pmos


def pfd_layout():
    up_n, up_p = dff_islands("ref", "ref", "qup")
    dn_n, dn_p = dff_islands("fb", "fb", "qdn")
    upbuf_n, upbuf_p = buffer_islands("up", "qup", "qup_sharp", "up")
    dnbuf_n, dnbuf_p = buffer_islands("dn", "qdn", "qdn_sharp", "dn")
    # The reset NAND is split between the halves, each taking the devices of its own input, so
    # that clear_n and both q_sharp nets are as long on the reference side as on the feedback side.
    reset_up_n = Island(1.5, 0.13, "reset_mid", ("qup_sharp", "reset.Xna"), "clear_n", ("qup_sharp", "reset.Xna"),
                        "reset_mid")
    reset_dn_n = Island(1.5, 0.13, "vss", ("qdn_sharp", "reset.Xnb"), "reset_mid", ("qdn_sharp", "reset.Xnb"), "vss")
    reset_up_p = Island(1.0, 0.13, "clear_n", ("qup_sharp", "reset.Xpa"), "vdd")
    reset_dn_p = Island(1.0, 0.13, "clear_n", ("qdn_sharp", "reset.Xpb"), "vdd")
    rows = [
        Row("n", "vss", up_n + upbuf_n + [reset_up_n]),
        Row("p", "vdd", up_p + upbuf_p + [reset_up_p]),
        Row("p", "vdd", dn_p + dnbuf_p + [reset_dn_p]),
        Row("n", "vss", dn_n + dnbuf_n + [reset_dn_n]),
    ]
    return Layout("pfd", ["ref", "fb", "up", "dn", "vdd", "vss"], rows)


# charge pump

# the ratio's devices, as analog/cp.spice sizes them: N1 in islands of four fingers, each with its
# N1c finger, and the t_inv inverter's fingers of 4 um; P1c and P3c in 64 fingers of 2.25 um, one
# for each P1 and P3 finger
N1_ISLANDS = 12
N1_FINGER = 4.8
N1C_FINGERS = 48
N1C_FINGER = 2.855
P1C_FINGER = 2.25

# the nodes that the drain holders tie p1d and n1d to while their sources are off
HOLDER_P_SOURCE = "p3d"
HOLDER_N_SOURCE = "n3d"
TINV_N_FINGERS = 4
TINV_P_FINGERS = 8

def finger_chain(source, gate, drain, fingers, device):
    """An even number of fingers on one diffusion, source at both ends."""
    items = [source]
    for finger in range(fingers):
        items += [(gate, device), drain if finger % 2 == 0 else source]
    return items


def segments(device, count, fingers, width, length, source, gate, drain):
    """A device cut into islands of an even number of fingers, source at both ends."""
    return [Island(width, length, *finger_chain(source, gate, drain, fingers, device)) for _ in range(count)]


def interleave(*groups):
    """Islands of several devices spread along a row, each device's as evenly as its count allows."""
    keyed = []
    for rank, group in enumerate(groups):
        keyed += [((index + 0.5) / len(group), rank, island) for index, island in enumerate(group)]
    return [island for _, _, island in sorted(keyed, key=lambda entry: entry[:2])]


def dummies(islands):
    """A dummy finger at each end of a matched run, its gate and both diffusions on the end net."""
    first, last = islands[0], islands[-1]

    def rebuilt(island, left, right):
        items = []
        for index, (net, device) in enumerate(island.gates):
            items += [island.diffusions[index], (net, device, island.gate_widths[index], island.gate_lengths[index])]
        items.append(island.diffusions[-1])
        if left:
            items = [items[0], (items[0], "dummy", island.gate_widths[0], island.gate_lengths[0])] + items
        if right:
            items = items + [(items[-1], "dummy", island.gate_widths[-1], island.gate_lengths[-1]), items[-1]]
        return Island(island.width, island.length, *items, taps=island.taps, top=island.top)

    if len(islands) == 1:
        return [rebuilt(first, True, True)]
    return [rebuilt(first, True, False)] + islands[1:-1] + [rebuilt(last, False, True)]


def stacks(count, units, mirror, cascode, source, gate, drain, cascode_gate, out, spine=True):
    """Islands of mirror fingers, each sharing its drain with a cascode finger and held by one
    contact: source, mirror, drain, cascode, out, cascode, drain, mirror, source, and so on.

    mirror and cascode are (device, finger width, length). Without a spine, each drain has a
    full contact column to a track, as a row holds only one spine.
    """
    device, width, length = mirror
    cascode_device, cascode_width, cascode_length = cascode
    items = [source]
    for _ in range(units):
        items += [(gate, device, width, length), drain, (cascode_gate, cascode_device, cascode_width, cascode_length),
                  out, (cascode_gate, cascode_device, cascode_width, cascode_length), drain,
                  (gate, device, width, length), source]
    return [Island(width, length, *items, taps=(drain,) if spine else (), top=True) for _ in range(count)]


def cp_layout():
    # Each mirror finger shares its drain diffusion with a cascode finger, so p1d, n1d, p3d and n3d
    # are single contacts joined on a Metal2 spine at the bottom of each row. P1/P3 and N1/N3 sit in
    # rows of their own in the order P3, P1, P1, P3 (and N3, N1, N1, N3), the second row of each
    # pair the first reversed, so every mirror shares one centroid in x and in y.
    n1 = stacks(N1_ISLANDS, 2, ("XN1", N1_FINGER, 0.5), ("XN1c", N1C_FINGER, 0.26), "n1s", "ibias", "n1d", "g1n",
                "out")
    spare = N1C_FINGERS - 4 * N1_ISLANDS
    n1 += [Island(N1C_FINGER, 0.26, "n1d", ("g1n", "XN1c"), "out", ("g1n", "XN1c"), "n1d", taps=("n1d",))
           for _ in range(spare // 2)]
    n3 = stacks(8, 2, ("XN3", 5.0, 0.5), ("XN3c", 3.0, 0.26), "n3s", "ibias", "n3d", "vcn", "vgp")
    n5 = stacks(2, 1, ("XN5", 5.0, 0.5), ("XN5c", 3.0, 0.26), "n5s", "ibias", "n5d", "vcn", "ibias",
               spine=False)
    nb1 = segments("XNb1", 2, 2, 5.0, 0.5, "nb1s", "ibias", "vcp")
    half = len(n1) // 2
    n1_rows = (n1[:half], n1[half:][::-1])
    n3_rows = (interleave(n3[:4], n5[:1], nb1[:1]), interleave(n3[4:], n5[1:], nb1[1:])[::-1])
    p1 = stacks(16, 2, ("XP1", 5.0, 0.5), ("XP1c", P1C_FINGER, 0.13), "p1s", "vgp", "p1d", "g1p", "out")
    p3 = stacks(16, 2, ("XP3", 5.0, 0.5), ("XP3c", P1C_FINGER, 0.13), "p3s", "vgp", "p3d", "vcp", "vgp")
    p1_rows = (p1[:8], p1[8:][::-1])
    p3_rows = (p3[:8], p3[8:][::-1])

    # source switches, with P3sw and P1sw sharing their supply diffusions
    p_switches = [Island(4.8, 0.13, "vdd", *sum(([("vss", "XP3sw"), "p3s", ("vss", "XP3sw"), "vdd",
                                                  ("sw_p", "XP1sw"), "p1s", ("sw_p", "XP1sw"), "vdd"]
                                                 for _ in range(5)), []))]
    n_switches = interleave(segments("XN1sw", 3, 2, 4.76, 0.13, "vss", "sw_n", "n1s"),
                            segments("XN3sw", 2, 2, 5.0, 0.13, "vss", "vdd", "n3s"))
    n_switches += [Island(2.5, 0.13, "n5s", ("vdd", "XN5sw"), "vss", ("vdd", "XNb1sw"), "nb1s")]

    # bias diodes, hold switches and clamps
    n_misc = [
        Island(4.0, 0.13, "g1p", ("hold_p", "XSp"), "vcp"),
        Island(4.0, 0.13, "g1n", ("hold_n", "XSn"), "vcn"),
        Island(1.0, 2.0, "vcn", ("vcn", "XNcb"), "vss"),
        Island(0.5, 0.13, "g1n", ("hold_n_b", "XKn"), "vss"),
    ]
    p_misc = [
        Island(4.0, 1.0, "vcp", ("vcp", "XPcb"), "vdd", ("vcp", "XPcb"), "vcp"),
        Island(2.0, 1.0, "vcn", ("vcp", "XPcb2"), "vdd"),
        Island(8.0, 0.13, "g1n", ("hold_n_b", "XSnp"), "vcn"),
        Island(1.0, 0.13, "g1p", ("hold_p", "XKp"), "vdd"),
    ]

    # control gates (cp_aoi21, cp_nor2, cp_inv, cp_nand2, cp_nand2_drive, cp_tinv, cp_kick_driver)
    def drive(out, a, b, rail):
        return [rail, (b, "Xnb"), f"{out}_mid", (a, "Xna"), out, (a, "Xna"), f"{out}_mid", (b, "Xnb"), rail,
                (b, "Xnb"), f"{out}_mid", (a, "Xna"), out, (a, "Xna"), f"{out}_mid", (b, "Xnb"), rail]

    n_logic = [
        Island(1.0, 0.13, "hold_p", ("up_gate_n", "xholdp.Xna"), "holdp_mid", ("up_test_n", "xholdp.Xnb"), "vss"),
        Island(0.5, 0.13, "hold_p", ("sw_p", "xholdp.Xnc"), "vss", ("sw_n", "xswnb.Xn"), "sw_n_b"),
        Island(0.5, 0.13, "hold_n_b", ("hold_n", "xholdnb.Xn"), "vss", ("sw_n_b", "xholdn.Xnb"), "hold_n",
               ("dn_gate_n", "xholdn.Xna"), "vss"),
        Island(0.5, 0.13, "en_n", ("en", "xen.Xn"), "vss", ("up_test", "xtest.Xn"), "up_test_n"),
        Island(0.5, 0.13, "dn_enable", ("en_n", "xdnen.Xna"), "vss", ("up_test", "xdnen.Xnb"), "dn_enable"),
        Island(6.0, 0.13, "up_gate_n", ("up", "xup1.Xna"), "up1_mid", ("en", "xup1.Xnb"), "vss",
               ("dn_enable", "xdn1.Xnb"), "dn1_mid", ("dn", "xdn1.Xna"), "dn_gate_n"),
        Island(4.0, 0.13, *drive("up_on", "up_gate_n", "up_test_n", "vss")),
        Island(4.0, 0.13, *drive("sw_n", "dn_gate_n", "vdd", "vss")),
        Island(4.0, 0.13, *finger_chain("vss", "up_on", "sw_p", TINV_N_FINGERS, "xtinv.Xn")),
        Island(0.5, 0.13, "p1d_kick", ("up_on", "xkickdrv.Xn"), "vss"),
    ]
    p_logic = [
        Island(2.0, 0.13, "hold_p", ("sw_p", "xholdp.Xpc"), "holdp_top", ("up_gate_n", "xholdp.Xpa"), "vdd",
               ("up_test_n", "xholdp.Xpb"), "holdp_top"),
        Island(2.0, 0.13, "vdd", ("dn_gate_n", "xholdn.Xpa"), "holdn_mid", ("sw_n_b", "xholdn.Xpb"), "hold_n"),
        Island(2.0, 0.13, "vdd", ("en_n", "xdnen.Xpa"), "dnen_mid", ("up_test", "xdnen.Xpb"), "dn_enable"),
        Island(1.0, 0.13, "sw_n_b", ("sw_n", "xswnb.Xp"), "vdd", ("hold_n", "xholdnb.Xp"), "hold_n_b"),
        Island(1.0, 0.13, "en_n", ("en", "xen.Xp"), "vdd", ("up_test", "xtest.Xp"), "up_test_n"),
        Island(6.0, 0.13, "up_gate_n", ("up", "xup1.Xpa"), "vdd", ("en", "xup1.Xpb"), "up_gate_n"),
        Island(6.0, 0.13, "dn_gate_n", ("dn", "xdn1.Xpa"), "vdd", ("dn_enable", "xdn1.Xpb"), "dn_gate_n"),
        Island(4.0, 0.13, "up_on", ("up_gate_n", "xup2.Xpa"), "vdd", ("up_gate_n", "xup2.Xpa"), "up_on",
               ("up_test_n", "xup2.Xpb"), "vdd", ("up_test_n", "xup2.Xpb"), "up_on", ("up_gate_n", "xup2.Xpa"),
               "vdd", ("up_gate_n", "xup2.Xpa"), "up_on", ("up_test_n", "xup2.Xpb"), "vdd",
               ("up_test_n", "xup2.Xpb"), "up_on"),
        Island(4.0, 0.13, "sw_n", ("dn_gate_n", "xdn2.Xpa"), "vdd", ("dn_gate_n", "xdn2.Xpa"), "sw_n",
               ("vdd", "xdn2.Xpb"), "vdd", ("vdd", "xdn2.Xpb"), "sw_n", ("dn_gate_n", "xdn2.Xpa"), "vdd",
               ("dn_gate_n", "xdn2.Xpa"), "sw_n", ("vdd", "xdn2.Xpb"), "vdd", ("vdd", "xdn2.Xpb"), "sw_n"),
        Island(4.0, 0.13, *finger_chain("vdd", "up_on", "sw_p", TINV_P_FINGERS, "xtinv.Xp")),
        Island(1.0, 0.13, "p1d_kick", ("up_on", "xkickdrv.Xp"), "vdd"),
    ]

    # Drain holders: each in the middle of its mirror's first row, on the spine of the drain that it
    # holds, with its source on a track of that row. To tie a holder elsewhere, change its source net.
    holder_n = Island(1.0, 0.13, "n1d", ("dn_gate_n", "XHn"), HOLDER_N_SOURCE, taps=("n1d",))
    holder_p = Island(2.5, 0.13, "p1d", ("up_on", "XHp"), HOLDER_P_SOURCE, taps=("p1d",))
    n1_first = dummies(n1_rows[0])
    p1_first = dummies(p1_rows[0])
    n1_first.insert(len(n1_first) // 2, holder_n)
    p1_first.insert(len(p1_first) // 2, holder_p)
    p1_first.insert(len(p1_first) // 2 + 1, Island(5.0, 0.13, "p1d", ("p1d_kick", "XKk"), "p1d", taps=("p1d",)))

    # mirrors at the outer edges, switches beside the control gates in the middle
    rows = [
        Row("n", "vss", dummies(n3_rows[0])),
        Row("n", "vss", n1_first),
        Row("n", "vss", dummies(n1_rows[1])),
        Row("n", "vss", dummies(n3_rows[1])),
        Row("n", "vss", n_switches + n_misc),
        Row("n", "vss", n_logic),
        Row("p", "vdd", p_logic),
        Row("p", "vdd", p_switches + p_misc),
        Row("p", "vdd", dummies(p3_rows[0])),
        Row("p", "vdd", p1_first),
        Row("p", "vdd", dummies(p1_rows[1])),
        Row("p", "vdd", dummies(p3_rows[1])),
    ]
    capacitors = [
        Capacitor("Xkick_n", "sw_n", "g1n", 11.55, place=(30.0, 46.0)),
        Capacitor("Xkick_p", "sw_p", "g1p", 12.11, place=(26.5, 72.0)),
        Capacitor("Xbypass_vcn", "vcn", "vss", 25.82, place=(46.2, 33.0)),
        Capacitor("Xbypass_ibias", "ibias", "vss", 25.82, place=(46.2, 64.0)),
        Capacitor("Xbypass_vgp", "vgp", "vdd", 36.51),
        Capacitor("Xbypass_vcp", "vcp", "vdd", 25.82),
    ]
    return Layout("cp", ["up", "dn", "en", "up_test", "ibias", "out", "vdd", "vss"], rows, capacitors,
                  centred=((0, 1, 2, 3), (8, 9, 10, 11)), quiet=("p1d", "n1d", "p3d", "n3d"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    parser.add_argument("cells", nargs="*", default=["pfd", "cp"])
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    makers = {"pfd": pfd_layout, "cp": cp_layout}
    for name in args.cells:
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        cell = makers[name]().build()
        library.add(cell, *cell.dependencies(True))
        library.write_gds(os.path.join(args.out, f"{name}.gds"))
        print(f"{name}: {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.1f} x "
              f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.1f} um")


if __name__ == "__main__":
    main()
