import os
import re
import sys
from collections import namedtuple
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
         "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
TEXT = 25
PORTS = "VDD VSS XP XN O1P O1N O2P O2N VC VBP VBPC VBNC RNG RNGB VH".split()
HALVES = {"P": ("XP", "XN"), "N": ("XN", "XP")}  # own node, other node

PITCH = 0.6  # metal2 tracks
TRACK = 0.3
STUB = 0.22  # metal1
RISE = 0.2  # metal3
GAP = 10.0  # between capacitor units

layout = pya.Layout()
layout.dbu = 0.001
Term = namedtuple("Term", "x y net side")


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layout.layer(*LAYER[layer])).insert(box)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, name, x, y, rotation=0, **params):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(1, rotation, False, snap(x), snap(y))))


def um(value):
    return f"{value:g}u"


# devices: each gives its terminals, and draws itself when given a cell

class Mos:
    # one PCell island whose gates and diffusion columns are wired one by one, so that
    # neighbouring fingers may belong to different devices; w is one finger's width
    def __init__(self, pmos, w, l, cols, gates):
        self.pmos, self.w, self.l, self.cols, self.gates = pmos, w, l, cols, gates
        self.well = "VDD" if pmos else None
        self.width = 0.68 + len(gates) * l + (len(gates) - 1) * 0.38
        self.height, self.margin = w, 0.3

    def build(self, x, y, cell=None):
        if cell:
            place(cell, "pmosHV" if self.pmos else "nmosHV", x, y, w=um(self.w * len(self.gates)), l=um(self.l),
                  ng=str(len(self.gates)))
        pitch, terms = self.l + 0.38, []
        for k, end in enumerate(self.cols):
            if end:
                net, side = end
                terms.append(Term(x + 0.15 + k * pitch, y + (self.w - 0.1 if side == "up" else 0.1), net, side))
        for k, (net, side) in enumerate(self.gates):
            left = x + 0.34 + k * pitch
            terms.append(gate_pad(cell, left, left + self.l, y + (self.w if side == "up" else 0), net, side))
        return terms


def gate_pad(cell, x0, x1, edge, net, side):
    sign = 1 if side == "up" else -1
    y, centre = edge + sign * 0.28, (x0 + x1) / 2
    # a wide gate's contacts keep 0.18 of metal1 from the diffusion stubs beside it
    count = int((x1 - x0 - 0.78) / 0.34) + 1 if x1 - x0 >= 0.78 else 1
    xs = [centre + (k - (count - 1) / 2) * 0.34 for k in range(count)]
    if cell:
        rect(cell, "poly", x0, edge, x1, edge + sign * 0.45)
        for x in xs:
            square(cell, "cont", x, y, 0.16)
        rect(cell, "m1", min(xs[0] - 0.11, centre - STUB / 2), y - 0.13, max(xs[-1] + 0.11, centre + STUB / 2), y + 0.13)
    return Term(centre, y, net, side)


class Load:
    # a 0.3/10 load stood upright: diffusion ends face the channels, the gate contact sits at its foot
    pmos = True

    def __init__(self, bottom, top, gate, well):
        self.bottom, self.top, self.gate, self.well = bottom, top, gate, well
        self.width, self.height, self.margin = 0.3, 10.68, 0.65

    def build(self, x, y, cell=None):
        if cell:
            place(cell, "pmosHV", x + 0.3, y, 90, w="0.3u", l="10u", ng="1")
            rect(cell, "poly", x + 0.3, y + 0.34, x + 0.83, y + 0.72)
            square(cell, "cont", x + 0.68, y + 0.53, 0.16)
            rect(cell, "m1", x + 0.57, y + 0.40, x + 0.79, y + 0.66)
        return [Term(x + 0.15, y + 0.15, self.bottom, "down"), Term(x + 0.15, y + 10.53, self.top, "up"),
                Term(x + 0.68, y + 0.53, self.gate, "down")]


class Tap:
    pmos = False

    def __init__(self, net, height, sides, well=None):
        self.net, self.sides, self.well = net, sides, well
        self.width, self.height, self.margin = 1.0, height, 0.6 if well else 0.25

    def build(self, x, y, cell=None):
        if cell:
            place(cell, "ntap1" if self.well else "ptap1", x, y, w="1u", l=um(self.height))
        return [Term(x + 0.5, y + (self.height - 0.3 if side == "up" else 0.3), self.net, side) for side in self.sides]


class Space:
    def __init__(self, width):
        self.width = width


def nmos(w, l, cols, gates):
    return Mos(False, w, l, cols, gates)


def pmos(w, l, cols, gates):
    return Mos(True, w, l, cols, gates)


# rows and channels

class Row:
    # devices side by side, bottoms aligned, centred on x = 0
    def __init__(self, items):
        self.items, x, previous = [], 0.0, None
        for item in items:
            if isinstance(item, Space):
                x += item.width
                continue
            if previous:
                x += previous.margin + item.margin
            self.items.append((x, item))
            x += item.width
            previous = item
        self.width, self.x, self.y = x, -x / 2, 0.0
        self.height = max(item.height for _, item in self.items)

    def terms(self, cell=None):
        return [term for x, item in self.items for term in item.build(self.x + x, self.y, cell)]

    def draw(self, cell):
        terms = self.terms(cell)
        for group in self.runs(lambda item: item.well):
            rect(cell, "nwell", *outline(group, 0.9))
        for group in self.runs(lambda item: item.pmos):
            rect(cell, "psd", *outline(group, 0.45))
        return terms

    def runs(self, key):
        found, run, last = [], [], None
        for x, item in self.items:
            value = key(item)
            if value != last and run:
                found.append(run)
                run = []
            if value:
                run.append(pya.DBox(self.x + x, self.y, self.x + x + item.width, self.y + item.height))
            last = value
        return found + ([run] if run else [])


def outline(boxes, margin):
    box = pya.DBox()
    for one in boxes:
        box += one
    return box.left - margin, box.bottom - margin, box.right + margin, box.top + margin


class Channel:
    # metal2 tracks between two rows; the row below reaches them on metal1 and the row above
    # comes down on metal3, so that stubs from the two sides never meet
    def __init__(self, below, above):
        self.below, self.above, self.terms, self.spans = below, above, [], {}

    def add(self, term):
        self.terms.append(term)
        self.touch(term.net, term.x)

    def touch(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def from_above(self, term):
        return term.side == "down" and self.below is not None

    def metal3(self):
        return [term.x for term in self.terms if self.from_above(term)]

    def assign(self):
        # left-edge packing: nets whose spans do not overlap share a track
        ends, self.track = [], {}
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: (item[1][0], item[0])):
            k = next((k for k, end in enumerate(ends) if end + 1.2 <= low), len(ends))
            ends[k:k + 1] = [high]
            self.track[net] = k
        self.count = len(ends)
        self.height = (0.8 if self.below else 0.5) + (self.count - 1) * PITCH + (1.9 if self.metal3() else 0.8)

    def place(self, bottom):
        self.bottom = bottom
        self.first = bottom + (0.8 if self.below else 0.5)

    def y(self, net):
        return self.first + self.track[net] * PITCH

    def draw(self, cell):
        for net, (low, high) in self.spans.items():
            low, high = min(low, high - 0.3), max(high, low + 0.3)
            rect(cell, "m2", low - 0.3, self.y(net) - TRACK / 2, high + 0.3, self.y(net) + TRACK / 2)
        # stubs from above change layer on two levels, so that close neighbours' pads do not touch
        level0 = self.first + (self.count - 1) * PITCH + 1.3
        last = [-1e9, -1e9]
        for term in sorted(self.terms, key=lambda term: term.x):
            track = self.y(term.net)
            if self.from_above(term):
                level = 0 if term.x - last[0] >= 0.65 else 1
                assert term.x - last[level] >= 0.65, f"crowded stubs at x = {term.x:.2f}"
                last[level] = term.x
                turn = level0 - 0.7 * level
                rect(cell, "m1", term.x - STUB / 2, term.y, term.x + STUB / 2, turn - 0.145)
                square(cell, "via1", term.x, turn, 0.19)
                square(cell, "m2", term.x, turn, 0.38)
                square(cell, "via2", term.x, turn, 0.19)
                rect(cell, "m3", term.x - RISE / 2, turn + 0.145, term.x + RISE / 2, track - 0.145)
                square(cell, "via2", term.x, track, 0.19)
            else:
                reach = track + (0.145 if term.side == "up" else -0.145)
                rect(cell, "m1", term.x - STUB / 2, term.y, term.x + STUB / 2, reach)
                square(cell, "via1", term.x, track, 0.19)


def free_x(near, channels, taken):
    # the place nearest to near where a metal3 riser misses every metal3 stub and riser
    blocked = [x for channel in channels for x in channel.metal3()] + taken
    for step in range(2000):
        for x in (near + step * 0.05, near - step * 0.05):
            if all(abs(x - other) >= 0.45 for other in blocked):
                return snap(x)
    raise RuntimeError(f"no room for a riser near {near}")


# nrl_int: row b (output cascodes, switches) under row a (matched row) under row c (pmos, loads)

KINDS = ["mo1", "mo2", "mo1t", "mo2t", "md", "mx", "mdt", "mxt"]  # centre outwards


def finger(kind, half):
    x, y = HALVES[half]
    return {"md": (x, x), "mx": (x, y), "mdt": (f"dt.{half}", x), "mxt": (f"xt.{half}", y), "mo1": (f"o1.{half}", x),
            "mo2": (f"o2.{half}", x), "mo1t": (f"o1t.{half}", x), "mo2t": (f"o2t.{half}", x)}[kind]


def row_a():
    # every kind has one finger of each half on each side of the centre tap, so every
    # X+/X- pair shares its centroid; the nodes' drains go up, all others down
    def island(j, right):
        outer, inner = ("N", "P") if j % 2 == 0 else ("P", "N")
        (d1, g1), (d2, g2) = [finger(KINDS[j], outer), finger(KINDS[j], inner)][::-1 if right else 1]
        side = {True: "up", False: "down"}
        return nmos(6, 4, [(d1, side[d1 in PORTS]), ("VSS", "up"), (d2, side[d2 in PORTS])], [(g1, "up"), (g2, "up")])

    def tap():
        return Tap("VSS", 6, ("up", "down"))

    def dummy():
        return nmos(6, 4, [("VSS", "up")] * 2, [("VSS", "up")])

    items = [tap(), dummy()]
    for j in range(7, -1, -1):
        items += [island(j, False)] + [tap()] * (j % 2 == 0)
    for j in range(8):
        items += [island(j, True)] + [tap()] * (j in (1, 3, 5))
    return Row(items + [dummy(), tap()])


def row_b():
    def island(j, right):
        half, out = [("P", "1"), ("N", "1"), ("N", "2"), ("P", "2")][j]
        cols = [(f"o{out}.{half}", "up"), (f"O{out}{half}", "down"), (f"o{out}t.{half}", "up")]
        gates = [("VBNC", "down"), ("NT", "down")]
        return nmos(6, 1, cols[::-1] if right else cols, gates[::-1] if right else gates)

    def tap():
        return Tap("VSS", 6, ("up", "down"))

    def dummy():
        return nmos(6, 1, [("VSS", "down")] * 2, [("VSS", "down")])

    def switches(half):
        # gate load trim, then the twins' drain switches, each 10u switch as two 5u fingers
        x = HALVES[half][0]
        return [nmos(5.8, 4, [("RNGB", "down")] * 2, [(x, "up")]),
                nmos(5, 0.45, [(f"dt.{half}", "up"), (x, "up"), (f"dt.{half}", "up")], [("RNG", "down")] * 2),
                nmos(5, 0.45, [(f"xt.{half}", "up"), (x, "up"), (f"xt.{half}", "up")], [("RNG", "down")] * 2)]

    twin_gate = nmos(1, 0.45, [("VBNC", "down"), ("NT", "down"), ("VSS", "down")], [("RNG", "down"), ("RNGB", "down")])
    return Row([tap(), *switches("P"), tap(), dummy(), island(3, False), island(2, False), tap(), island(1, False),
                island(0, False), tap(), island(0, True), island(1, True), tap(), island(2, True), island(3, True),
                dummy(), tap(), *switches("N")[::-1], tap(), twin_gate, tap()])


def row_c():
    def load(first, half, twin, well):
        x, y = HALVES[half]
        stage = "2" if well == "VC" else "1"
        middle = f"l{stage}{'t' if twin else ''}.{half}"
        drain = f"l{stage}u.{half}" if twin else x
        return Load(well if first else drain, middle, x if well == "VC" else y, well)

    def loads(well):
        # each series pair is split about the group's centre, so every pair has the same centroid
        order = [("P", False), ("N", False), ("P", True), ("N", True)]
        return [load(True, h, t, well) for h, t in order] + [load(False, h, t, well) for h, t in reversed(order)]

    def ntap(net, sides=("up",)):
        return Tap(net, 10, sides, well=net)

    def ptap():
        return Tap("VSS", 10, ("down",))

    def source(a, b):
        return pmos(10, 4, [(a, "down"), ("VDD", "up"), (b, "down")], [("VBP", "up")] * 2)

    def cascode(s, d):
        return pmos(10, 1, [(s, "down"), (d, "down"), (s, "down")], [("VBPC", "up")] * 2)

    def dummy():
        return pmos(10, 4, [("VDD", "up")] * 2, [("VDD", "up")])

    def switch(stage, half):
        x = HALVES[half][0]
        if stage == "2":
            return nmos(1, 0.45, [(f"l2u.{half}", "down"), (x, "down")], [("RNG", "up")])
        width, drain = (1, f"l1u.{half}") if stage == "1" else (10, f"t2.{half}")
        return nmos(width, 0.45, [(drain, "down"), None, (x, "down")], [("VH", "up"), ("RNG", "up")])

    # sources ABCD DCBA ABCD DCBA and cascodes ABCD DCBA, so each m=4 device is centred on the array
    sources = [source("s1.P", "s1.N"), source("s2.P", "s2.N"), source("s2.N", "s2.P"), source("s1.N", "s1.P")]
    cascodes = [cascode("s1.P", "XP"), cascode("s1.N", "XN"), cascode("s2.P", "t2.P"), cascode("s2.N", "t2.N")]
    return Row([ntap("VC", ("down",)), *loads("VC"), Space(1.2),
                ptap(), switch("2", "P"), switch("2", "N"), switch("1", "P"), switch("1", "N"), ptap(), Space(1.2),
                ntap("VDD", ("up", "down")), *loads("VDD"), ntap("VDD", ("up", "down")),
                dummy(), *sources[:2], ntap("VDD"), *sources[2:], ntap("VDD"), *sources[:2], ntap("VDD"), *sources[2:],
                dummy(), ntap("VDD"), *cascodes, *cascodes[::-1], ntap("VDD"), Space(1.2),
                ptap(), switch("t", "P"), switch("t", "N"), ptap()])


def nrl_int():
    cell = layout.create_cell("nrl_int")
    b, a, c = row_b(), row_a(), row_c()
    bottom, ab, ca, top = channels = Channel(None, b), Channel(b, a), Channel(a, c), Channel(c, None)
    sides = ((b, ab, bottom), (a, ca, ab), (c, top, ca))
    for row, up, down in sides:
        for term in row.terms():
            (up if term.side == "up" else down).add(term)

    risers, taken = [], []
    for net, joined, near in (("RNG", [top, bottom], sum(bottom.spans["RNG"]) / 2), ("XP", [ab, ca], -3.0),
                              ("XN", [ab, ca], 3.0)):
        x = free_x(near, [ca, ab], taken)
        taken.append(x)
        risers.append((net, x, joined))
        for channel in joined:
            channel.touch(net, x)

    for channel in channels:
        channel.assign()
    bottom.place(0.0)
    b.y = bottom.height
    ab.place(b.y + b.height)
    a.y = ab.bottom + ab.height
    ca.place(a.y + a.height)
    c.y = ca.bottom + ca.height
    top.place(c.y + c.height)
    height = top.bottom + top.height

    for channel in channels:
        channel.terms = []
    for row, up, down in sides:
        for term in row.draw(cell):
            (up if term.side == "up" else down).add(term)
    for channel in channels:
        channel.draw(cell)
    # the node risers run on to the top edge, where int2 meets them
    ends = {}
    for net, x, joined in risers:
        ys = [channel.y(net) for channel in joined] + ([height] if net in HALVES["P"] else [])
        rect(cell, "m3", x - RISE / 2, min(ys) - 0.145, x + RISE / 2, max(ys) + 0.145 * (net == "RNG"))
        for channel in joined:
            square(cell, "via2", x, channel.y(net), 0.19)
        ends[net] = x
    rect(cell, "tgo", min(row.x for row in (a, b, c)) - 1.0, b.y - 1.0,
         max(row.x + row.width for row in (a, b, c)) + 1.0, c.y + c.height + 1.0)

    labels = []
    for port in PORTS:
        channel = next(channel for channel in channels if port in channel.spans)
        labels.append((port, sum(channel.spans[port]) / 2, channel.y(port)))
    return cell, labels, ends, height


# int2: C2's four units in a 2x2 group over nrl_int, joined by two metal4 lines between the rows

def units():
    # (top plate, bottom plate, side) of each unit, in the order that cells/int2.spice lists them
    found = []
    for line in (ROOT / "cells/int2.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xc2") and "cap_cmim" in words:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            assert sizes["w"] == sizes["l"], "a C2 unit is not square"
            found.append((words[1], words[2], float(sizes["w"])))
    tops = [unit[0] for unit in found]
    assert len(found) == 4 and tops[0] == tops[3] != tops[1] == tops[2], "C2 is not four units in ABBA"
    return found


def stack(cell, x, y, width, height, layers):
    for metal in layers:
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for lower, upper in zip(layers, layers[1:]):
        cut = {("m3", "m4"): "via3", ("m4", "m5"): "via4"}[lower, upper]
        for dx in (-0.205, 0.205) if width > 0.8 else (0,):
            for dy in (-0.205, 0.205) if height > 0.8 else (0,):
                square(cell, cut, x + dx, y + dy, 0.19)


def int2(integrator, ports, ends, height):
    cell = layout.create_cell("int2")
    cell.insert(pya.DCellInstArray(integrator.cell_index(), pya.DTrans()))
    c2 = units()
    side = c2[0][2]
    first = height + 3.0
    low, high = first + side, first + side + GAP
    corners = [(-GAP / 2 - side, high), (GAP / 2, high), (-GAP / 2 - side, first), (GAP / 2, first)]
    columns = {}
    for (top, bottom, _), (x, y) in zip(c2, corners):
        place(cell, "cmim", x, y, w=um(side), l=um(side))
        # top and bottom plates leave on either side of the unit's axis, mirrored in the other row:
        # the group is then symmetric under a half turn, and each column joins two plates of one net
        upper = y == high
        tab, via = (x + 0.3 * side, x + 0.7 * side) if upper else (x + 0.7 * side, x + 0.3 * side)
        edge, sign = (high, -1) if upper else (low, 1)
        rect(cell, "tm1", tab - 1.0, edge - sign * 1.0, tab + 1.0, edge + sign * 2.14)
        square(cell, "topvia1", tab, edge + sign * 1.51, 0.42)
        stack(cell, tab, edge + sign * 1.51, 1.0, 1.0, ["m3", "m4", "m5"])
        for dx in (-0.675, -0.225, 0.225, 0.675):
            square(cell, "via4", via + dx, edge + sign * 0.3, 0.19)
        rect(cell, "m4", via - 1.0, edge + sign * 0.05, via + 1.0, edge + sign * 0.55)
        stack(cell, via, edge + sign * 0.3, 1.0, 0.5, ["m3", "m4"])
        columns.setdefault((round(tab, 3), top), []).append(edge + sign * 1.51)
        columns.setdefault((round(via, 3), bottom), []).append(edge + sign * 0.3)
    lines = {"XP": low + 4.0, "XN": low + 6.0}
    for (x, net), ys in columns.items():
        assert len(ys) == 2, "a column of C2 does not join two plates"
        rect(cell, "m3", x - 0.3, min(ys), x + 0.3, max(ys))
        stack(cell, x, lines[net], 0.6, 1.0, ["m3", "m4"])
    for net, y in lines.items():
        xs = [x for x, name in columns if name == net] + [ends[net]]
        rect(cell, "m4", min(xs) - 0.5, y - 0.5, max(xs) + 0.5, y + 0.5)
        rect(cell, "m3", ends[net] - RISE / 2, height - 0.2, ends[net] + RISE / 2, y)
        stack(cell, ends[net], y, RISE, 1.0, ["m3", "m4"])
    return cell


def label(cell, ports):
    for port, x, y in ports:
        cell.shapes(layout.layer(LAYER["m2"][0], TEXT)).insert(pya.DText(port, snap(x), snap(y)))


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def render(gds, png):
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 1000, 890)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        render(ROOT / "build/gds/int2.gds", Path(sys.argv[2]))
        sys.exit()
    integrator, ports, ends, height = nrl_int()
    whole = int2(integrator, ports, ends, height)
    # labels go in each top cell: the checks read no labels from cells below
    for cell in (integrator, whole):
        label(cell, ports)
        write(cell, ROOT / f"build/gds/{cell.name}.gds")
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
