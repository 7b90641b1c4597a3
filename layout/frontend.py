import os
import sys
from collections import defaultdict
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
PIN, LABEL = 2, 25

WIRE = 0.3  # Metal2 to Metal4 wires and tracks
HEAD = 0.4  # first gate contact row, from the end of the active area
LEVEL = 0.6  # pitch of gate contact rows and of tracks


class Drawing:
    def __init__(self, layout, name, swap):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.swap = swap
        self.metal = defaultdict(list)  # (level, net): boxes
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, level, net, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.metal[level, net].append(box)
        self.cell.shapes(self.layout.layer(*METAL[level])).insert(box)

    def hline(self, level, net, y, x1, x2, width=WIRE):
        """A wire between two centre points, with square ends."""
        x1, x2 = min(x1, x2), max(x1, x2)
        self.wire(level, net, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vline(self, level, net, x, y1, y2, width=WIRE):
        y1, y2 = min(y1, y2), max(y1, y2)
        self.wire(level, net, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def vias(self, level, box, size=0.19, space=0.29, margin=0.05):
        """An array of vias centred in box, which both metals cover."""
        if min(box.width(), box.height()) < size + 2 * margin - 1e-6:
            raise SystemExit(f"{self.cell.name}: no room for a via {level} in {box}")

        def places(low, high):
            count = max(1, int((high - low - 2 * margin + space) // (size + space)))
            start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
            return [start + n * (size + space) for n in range(count)]

        for x in places(box.left, box.right):
            for y in places(box.bottom, box.top):
                self.box(VIA[level], x, y, x + size, y + size)

    def via1(self, x, y):
        """Metal1 pad, Via1 and nothing on Metal2; the caller draws the Metal2."""
        self.box(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def tap(self, kind, x, y, width, height, net):
        """A ptap1 or ntap1 with its active area at (x, y); its Metal1 joins net's Metal2 wherever they cross."""
        self.place(self.pcell(kind, w=f"{width}u", l=f"{height}u"), x, y)
        self.wire(1, net, x + 0.1, y + 0.1, x + width - 0.1, y + height - 0.1)

    def cap(self, side, x, y, top, landing):
        """A cap_cmim with its MIM at (x, y). The top plate leaves on TopMetal1 to a TopVia1 at landing."""
        self.place(self.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        lx, ly = landing
        self.box(METAL[6], lx - 0.82, min(ly - 0.63, y + 1), lx + 0.82, max(ly + 0.63, y + side - 1))
        self.box(VIA[5], lx - 0.21, ly - 0.21, lx + 0.21, ly + 0.21)
        self.wire(5, top, lx - 0.31, ly - 0.31, lx + 0.31, ly + 0.31)
        self.wire(4, top, lx - 0.31, ly - 0.31, lx + 0.31, ly + 0.31)

    def resistor(self, x, y, low, high):
        """An rppd of 0.5 by 5 um with its body from (x, y); low is the net at its lower end."""
        self.place(self.pcell("rppd", w="0.5u", l="5u"), x, y)
        for net, middle in ((low, y - 0.28), (high, y + 5.28)):
            self.wire(1, net, x + 0.02, middle - 0.15, x + 0.48, middle + 0.15)
            for level in (2, 3):
                self.wire(level, net, x + 0.05, middle - 0.2, x + 0.45, middle + 0.2)

    def mirrored(self, net):
        return self.swap.get(net, net)

    def pin(self, level, net, x, y):
        """A port: a label on a piece of its net's metal, with a pin shape under it."""
        self.box((METAL[level][0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layout.layer(METAL[level][0], LABEL)).insert(db.DText(net, x, y))

    def connect(self):
        """Vias wherever two adjacent metals of one net overlap, from Metal1 up to Metal5."""
        for level in (1, 2, 3, 4):
            for (found, net), lower in list(self.metal.items()):
                if found != level or (level + 1, net) not in self.metal:
                    continue
                below = db.Region([box.to_itype(self.layout.dbu) for box in lower])
                above = db.Region([box.to_itype(self.layout.dbu) for box in self.metal[level + 1, net]])
                for polygon in (below & above).merged().each():
                    for part in polygon.decompose_trapezoids():
                        self.vias(level, part.bbox().to_dtype(self.layout.dbu))

    def shorts(self):
        for level in range(1, 7):
            nets = {net: db.Region([box.to_itype(self.layout.dbu) for box in boxes])
                    for (found, net), boxes in self.metal.items() if found == level}
            names = sorted(nets)
            for n, first in enumerate(names):
                for second in names[n + 1:]:
                    if not (nets[first] & nets[second]).is_empty():
                        raise SystemExit(f"{self.cell.name}: {first} and {second} touch on metal {level}")


class Mos:
    """One PCell of fingers. gates[i] is the net of finger i and strips[j] the net of diffusion strip j.

    A gate net in heads gets a row of contacts above (side 1) or below (side -1) the active area, at a level,
    with a Metal1 bar and a Metal2 bar over it. A strip net in tracks gets Via1 on each of its strips at the
    given heights (from the bottom of the active area) and a Metal2 track over them. reach stretches a net's
    Metal2 to the given x, and drops takes a net's strips on Metal1 to the given y (a tap's metal).
    """

    def __init__(self, d, kind, l, finger, gates, strips, x, y, heads, tracks, reach=None, drops=None, mirror=False):
        reach, drops = reach or {}, drops or {}
        if mirror:
            gates = [d.mirrored(net) for net in reversed(gates)]
            strips = [d.mirrored(net) for net in reversed(strips)]
            heads = {d.mirrored(net): place for net, place in heads.items()}
            tracks = {d.mirrored(net): place for net, place in tracks.items()}
            reach = {d.mirrored(net): -place for net, place in reach.items()}
            drops = {d.mirrored(net): place for net, place in drops.items()}
        assert len(strips) == len(gates) + 1
        self.pitch = l + 0.38
        self.width = width(len(gates), l)
        self.x = -x - self.width if mirror else x
        self.l = l
        cell = d.pcell(kind, w=f"{round(finger * len(gates), 3)}u", l=f"{l}u", ng=len(gates))
        d.place(cell, self.x, y)
        active = cell.dbbox_per_layer(d.layout.layer(1, 0))
        self.finger = active.height()
        self.top = y + self.finger

        # GATE CONTACTS
        for net, (side, level) in heads.items():
            fingers = [i for i, gate in enumerate(gates) if gate == net]
            edge = self.top if side > 0 else y
            centre = edge + side * (HEAD + LEVEL * level)
            for i in fingers:
                middle = self.gate(i)
                d.box(GATPOLY, middle - l / 2, edge, middle + l / 2, centre + side * 0.15)
                d.box(GATPOLY, middle - max(l, 0.3) / 2, centre - 0.15, middle + max(l, 0.3) / 2, centre + 0.15)
                d.box(CONT, middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
                d.box(VIA[1], middle - 0.095, centre - 0.095, middle + 0.095, centre + 0.095)
            first, last = self.gate(fingers[0]), self.gate(fingers[-1])
            d.box(METAL[1], first - 0.15, centre - 0.155, last + 0.15, centre + 0.155)
            low, high = span([first, last, reach.get(net)])
            d.wire(2, net, low, centre - WIRE / 2, high, centre + WIRE / 2)

        # SOURCE AND DRAIN TRACKS
        for net, heights in tracks.items():
            heights = heights if isinstance(heights, (list, tuple)) else [heights]
            places = [self.strip(j) for j, strip in enumerate(strips) if strip == net]
            for height in heights:
                for place in places:
                    if not 0.145 <= height <= self.finger - 0.145:
                        d.box(METAL[1], place - 0.08, y if height < 0 else self.top, place + 0.08, y + height)
                    d.via1(place, y + height)
                low, high = span([*places, reach.get(net)])
                d.wire(2, net, low, y + height - WIRE / 2, high, y + height + WIRE / 2)

        for net, end in drops.items():
            for j, strip in enumerate(strips):
                if strip == net:
                    d.box(METAL[1], self.strip(j) - 0.08, end, self.strip(j) + 0.08, self.top if end > self.top else y)

    def strip(self, j):
        return self.x + 0.15 + j * self.pitch

    def gate(self, i):
        return self.x + 0.34 + i * self.pitch + self.l / 2


def width(fingers, l):
    return round(fingers * (l + 0.38) + 0.3, 3)


def span(places):
    """The extent of a Metal2 bar over these x, at least 0.5 um long for the minimum area."""
    places = [place for place in places if place is not None]
    low, high = min(places) - 0.15, max(places) + 0.15
    grow = max(0, 0.5 - (high - low)) / 2
    return low - grow, high + grow


def build(cell):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    d = cell(layout)
    d.connect()
    d.shorts()
    path = ROOT / "build" / "gds" / f"{d.cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    d.cell.write(str(path), options)
    print(f"wrote {path.relative_to(ROOT)}")


def int1(layout):
    d = Drawing(layout, "int1", {"sump": "sumn", "x1p": "x1n", "o1p": "o1n", "zp": "zn"})
    edge = 19.0

    # SUBSTRATE TAPS
    d.tap("ptap1", -edge, 0, 2 * edge, 1, "vss")
    d.hline(2, "vss", 0.5, 0.15 - edge, edge - 0.15)
    for side in (-1, 1):
        d.tap("ptap1", side * 4 - 0.5, 5.2, 1, 14.5, "vss")
        d.hline(2, "vss", 9.0, side * 4 - 0.35, side * 4 + 0.35)
        d.vline(3, "vss", side * 4.2, 0.5, 9.0)

    # OUTPUT SINKS AND X1 RESET
    for mirror in (False, True):
        Mos(d, "nmos", 0.5, 2, ["bn"] * 14, ["x1p", "vss"] * 7 + ["x1p"], -1.09 - width(14, 0.5), 1.8,
            {"bn": (1, 0)}, {"x1p": 1.4}, {"x1p": -0.34}, {"vss": 0.5}, mirror)
        d.vline(3, "bn", (1 if mirror else -1) * 12.5, 4.2, 7.6)
    Mos(d, "nmos", 0.3, 2, ["rst"], ["x1p", "x1n"], -0.49, 1.8, {"rst": (1, 0)}, {"x1p": 1.4, "x1n": 1.4},
        {"x1p": -1.24, "x1n": 1.24})

    # INPUT PAIR AND TAIL
    Mos(d, "nmos", 1, 10, ["sump", "sumn", "sumn", "sump"], ["o1n", "tail", "o1p", "tail", "o1n"], -2.91, 5.2,
        {"sump": (1, 0), "sumn": (1, 1)}, {"tail": 0.6, "o1p": 8.8, "o1n": 9.4}, {"sumn": 1.5, "o1p": -0.6, "tail": -6.65})
    Mos(d, "nmos", 0.13, 10, ["en"], ["tx", "vss"], -5.9, 5.2, {"en": (1, 0)}, {"tx": 1.5})
    d.box(METAL[1], -5.32, 9.85, -4.4, 10.15)
    Mos(d, "nmos", 0.5, 2, ["bn"] * 5, ["tx", "tail"] * 3, -11.2, 5.2, {"bn": (1, 0)}, {"tail": 0.6, "tx": 1.5},
        {"tx": -5.75, "bn": 12.5})
    d.hline(2, "bn", 7.6, -12.5, 14.45)

    # COMMON-MODE SENSE TAIL
    Mos(d, "nmos", 0.13, 4, ["en"], ["vss", "cx"], 5.09, 5.2, {"en": (1, 0)}, {"cx": 0.5})
    d.box(METAL[1], 4.4, 6.85, 5.32, 7.15)
    tail = Mos(d, "nmos", 0.5, 2, ["bn", "bn"], ["cx", "ct", "cx"], 6.5, 5.2, {"bn": (1, 0)}, {"cx": 0.5, "ct": 1.5},
               {"cx": 5.75})
    d.vline(3, "ct", tail.strip(1), 6.7, 20.9)

    # BIAS
    Mos(d, "nmos", 0.13, 0.5, ["enb"], ["bn", "vss"], 12.6, 11.0, {"enb": (1, 0)}, {"bn": -0.55, "vss": -1.15},
        {"bn": 14.45, "vss": 17.9})
    Mos(d, "nmos", 0.5, 2, ["bn"], ["bn", "bnx"], 14.3, 11.0, {"bn": (1, 0)}, {"bn": 1.5, "bnx": 0.5},
        {"bnx": 16.25, "bn": 14.45})
    Mos(d, "nmos", 0.13, 2, ["en"], ["bnx", "vss"], 16.1, 11.0, {"en": (1, 0)}, {"bnx": 0.5})
    d.box(METAL[1], 16.68, 11.85, 17.5, 12.15)
    d.tap("ptap1", 17.4, 9.0, 1, 5, "vss")
    d.vline(3, "vss", 17.9, 0.5, 9.85)
    d.vline(3, "bn", 14.45, 7.6, 31.0)

    # SUMMING NODE RESET
    Mos(d, "nmos", 0.3, 2, ["rst"], ["sump", "sumn"], -0.49, 17.0, {"rst": (1, 0)}, {"sump": 1.0, "sumn": 1.0},
        {"sump": -1.5, "sumn": 1.5})

    # COMMON-MODE SENSE PAIR
    # Three fingers a device, X1P X1N mirrored about the axis, with the references between them.
    unit = ["x1p", "vcm", "vcm", "x1n"]
    Mos(d, "nmos", 1, 4, unit + unit[::-1] + unit, ["cm", "ct", "cr", "ct"] * 3 + ["cm"], -8.43, 20.3,
        {"x1p": (1, 0), "x1n": (1, 1), "vcm": (1, 2)}, {"ct": 0.6, "cr": 2.0, "cm": 3.4},
        {"ct": tail.strip(1), "cr": 3.0, "cm": -3.0})

    # FIRST STAGE OUTPUT RESET
    Mos(d, "nmos", 0.3, 2, ["rst"], ["o1p", "o1n"], -0.49, 26.7, {"rst": (1, 0)}, {"o1p": 1.0, "o1n": 1.0},
        {"o1p": -0.6, "o1n": 0.6})
    for y in (4.2, 19.4, 29.1):
        d.vline(3, "rst", 0, y - 0.1, y + 0.1)
        d.hline(4, "rst", y, 0, 3.6)
    d.vline(3, "rst", 3.6, 4.2, 29.1)

    # WELL AND WELL TAPS
    d.box(NWELL, -edge, 29.6, edge, 46.8)
    d.tap("ntap1", -edge, 45.4, 2 * edge, 1, "vdd")
    d.hline(2, "vdd", 45.9, 0.15 - edge, edge - 0.15)
    for x in (-13.9, -6.2, 5.2, 12.9):
        d.tap("ntap1", x, 30.5, 1, 14.1, "vdd")
        d.wire(1, "vdd", x + 0.1, 44.5, x + 0.9, 45.5)

    # FIRST STAGE LOADS
    Mos(d, "pmos", 0.5, 2, ["cr"] + ["cm"] * 8 + ["cr"],
        ["o1p", "vdd", "o1p", "vdd", "o1n", "vdd", "o1n", "vdd", "o1p", "vdd", "o1n"], -4.55, 30.5,
        {"cm": (1, 0), "cr": (1, 1)}, {"o1p": 0.4, "o1n": 1.0, "vdd": 1.6}, {"cm": -11.33, "cr": 11.33, "vdd": 5.7})
    d.hline(2, "vdd", 32.1, -5.7, -3.52)

    # OUTPUT STAGE SOURCES
    for mirror in (False, True):
        Mos(d, "pmos", 0.3, 8, ["o1p"] * 3, ["x1p", "vdd", "x1p", "vdd"], -9.5, 30.5, {"o1p": (-1, 0)},
            {"x1p": 0.6, "vdd": 7.4}, {"o1p": -4.4, "vdd": -5.7}, mirror=mirror)
    d.vline(2, "o1p", -4.4, 30.1, 30.9)
    d.vline(2, "o1n", 4.4, 30.1, 31.5)

    # COMMON-MODE DIODES AND PULL-UPS
    Mos(d, "pmos", 0.5, 2, ["cm", "cm"], ["vdd", "cm", "vdd"], -12.36, 30.5, {"cm": (1, 0)}, {"vdd": 0.4, "cm": 1.4},
        {"vdd": -13.4})
    d.vline(2, "cm", -11.33, 31.9, 32.9)
    Mos(d, "pmos", 0.13, 0.5, ["en"], ["vdd", "cm"], -11.99, 34.2, {"en": (1, 0)}, {"vdd": 0.25, "cm": -0.45},
        {"vdd": -13.4})
    d.vline(2, "cm", -11.33, 32.9, 33.75)
    Mos(d, "pmos", 0.5, 2, ["cr", "cr"], ["vdd", "cr", "vdd"], 10.3, 30.5, {"cr": (1, 1)}, {"vdd": 0.4, "cr": 1.4},
        {"vdd": 13.4})
    d.vline(2, "cr", 11.33, 31.9, 33.5)
    Mos(d, "pmos", 0.13, 0.5, ["en"], ["cr", "vdd"], 11.18, 34.2, {"en": (1, 0)}, {"vdd": 0.25, "cr": -0.45},
        {"vdd": 13.4})
    d.vline(3, "cm", -3.0, 23.7, 32.9)
    d.vline(3, "cr", 3.0, 22.3, 33.5)

    # BIAS MIRROR
    Mos(d, "pmos", 1, 5, ["iint1"], ["bn", "vdd"], 14.3, 30.5, {"iint1": (1, 0)}, {"bn": 0.5, "vdd": 4.5},
        {"iint1": 18.23, "vdd": 13.4})
    diode = Mos(d, "pmos", 1, 10, ["iint1"], ["vdd", "iint1"], 16.7, 30.5, {"iint1": (1, 0)}, {"iint1": 2.0, "vdd": 9.0},
                {"vdd": 13.4, "iint1": 18.23})
    d.vline(2, "iint1", diode.strip(1), 32.5, 40.9)
    Mos(d, "pmos", 0.13, 0.5, ["en"], ["vdd", "iint1"], 14.3, 37.0, {"en": (1, 0)}, {"iint1": 0.25, "vdd": -0.45},
        {"iint1": 18.23, "vdd": 13.4})

    # RESET AND PULL-UP SWITCHES ON THE AXIS
    Mos(d, "pmos", 0.13, 2, ["rstb"], ["sump", "sumn"], -0.405, 34.2, {"rstb": (1, 0)}, {"sump": 1.0, "sumn": 1.0},
        {"sump": -1.5, "sumn": 1.5, "rstb": 2.2})
    Mos(d, "pmos", 0.13, 2, ["rstb"], ["o1p", "o1n"], -0.405, 37.4, {"rstb": (1, 0)}, {"o1p": 1.0, "o1n": 1.0},
        {"o1p": -0.6, "o1n": 0.6, "rstb": 2.2})
    Mos(d, "pmos", 0.13, 2, ["rstb"], ["x1p", "x1n"], -0.405, 40.6, {"rstb": (1, 0)}, {"x1p": 1.0, "x1n": 1.0},
        {"x1p": -1.5, "x1n": 1.5, "rstb": 2.2})
    Mos(d, "pmos", 0.13, 0.5, ["en", "en"], ["o1p", "vdd", "o1n"], -0.66, 44.3, {"en": (-1, 0)},
        {"o1p": 0.25, "o1n": 0.25}, {"o1p": -0.6, "o1n": 0.6, "en": -2.2}, {"vdd": 45.6})
    d.vline(3, "rstb", 2.2, 36.6, 43.0)

    # SIGNAL RISERS
    for side in (-1, 1):
        sum_, o1, x1 = ("sump", "o1p", "x1p") if side < 0 else ("sumn", "o1n", "x1n")
        d.vline(3, sum_, side * 1.5, 15.6, 35.2)
        d.vline(3, o1, side * 0.6, 14.0, 44.55)
        d.vline(3, x1, side * 9.35, 3.2, 37.0)
        d.vline(3, x1, side * 2.07, 24.6, 24.8 if side < 0 else 25.4)
        d.hline(4, x1, 24.7, side * 2.07, side * 9.35)
        d.vline(3, x1, side * 1.5, 37.0, 41.6)
        d.hline(4, x1, 37.0, side * 1.5, side * 9.35)

    # ENABLES
    d.hline(4, "en", 13.0, -6.8, 16.505)
    d.vline(3, "en", -5.495, 13.0, 15.6)
    d.vline(3, "en", 5.495, 9.6, 13.0)
    d.vline(3, "en", 16.505, 13.0, 13.4)
    d.vline(3, "en", -6.8, 13.0, 35.6)
    d.hline(4, "en", 35.6, -11.585, 14.705)
    d.vline(3, "en", -11.585, 35.1, 35.6)
    d.vline(3, "en", 11.585, 35.1, 35.6)
    d.vline(3, "en", 14.705, 35.6, 37.9)
    d.vline(3, "en", -2.2, 35.6, 43.9)

    # CAPACITORS AND ZERO RESISTORS
    for side in (-1, 1):
        sum_, o1, x1, z = ("sump", "o1p", "x1p", "zp") if side < 0 else ("sumn", "o1n", "x1n", "zn")
        near = side * 20.2
        d.cap(18.2, near if side > 0 else near - 18.2, 0.6, x1, (side * 22.0, 20.72))
        d.wire(5, sum_, side * 19.7, 17.35, side * 19.0, 17.65)
        d.hline(4, sum_, 17.5, side * 19.25, side * 1.5)
        d.hline(4, x1, 20.72, side * 26.0, side * 9.35)
        d.cap(14.1, near if side > 0 else near - 14.1, 27.6, o1, (side * 22.0, 26.19))
        d.hline(4, o1, 26.19, side * 22.0, side * 0.6)
        d.resistor(side * 26.0 - 0.25, 21.0, x1, z)
        d.wire(5, z, side * 26.0 - 0.3, 26.0, side * 26.0 + 0.3, 27.3)
        d.wire(4, z, side * 26.0 - 0.3, 26.0, side * 26.0 + 0.3, 26.48)

    # PORTS
    d.pin(2, "vss", 0, 0.5)
    d.pin(2, "vdd", 0, 45.9)
    d.pin(4, "sump", -10.0, 17.5)
    d.pin(4, "sumn", 10.0, 17.5)
    d.pin(4, "x1p", -12.0, 20.72)
    d.pin(4, "x1n", 12.0, 20.72)
    d.pin(2, "iint1", 18.23, 36.0)
    d.pin(2, "vcm", 0, 25.9)
    d.pin(3, "rst", 3.6, 10.0)
    d.pin(3, "rstb", 2.2, 38.0)
    d.pin(4, "en", 0, 13.0)
    d.pin(2, "enb", 13.005, 11.9)
    return d


def gm_fc(layout):
    d = Drawing(layout, "gm_fc", {"sump": "sumn", "outp": "outn", "fp": "fn", "lp": "ln", "inp": "inn"})
    edge = 20.0

    # SUBSTRATE TAP
    d.tap("ptap1", -edge, 0, 2 * edge, 1, "vss")
    d.hline(2, "vss", 0.5, 0.15 - edge, edge - 0.15)

    # POWER-DOWN SWITCHES AND CASCODE BIAS DIODE
    for x, strip, gate, finger in ((-14.88, "ctx", "en", 2), (-8.66, "bn", "enb", 0.5), (-6.32, "bnd", "en", 2),
                                   (5.04, "bwx", "en", 2), (9.82, "bcx", "en", 2), (12.2, "bcb", "enb", 0.5),
                                   (16.4, "bpx", "en", 2)):
        strips = [strip, "vss"] if strip != "bn" else ["vss", "bn"]
        Mos(d, "nmos", 0.13, finger, [gate], strips, x, 1.8, {gate: (1, 0)}, {strip: 1.0 if finger > 1 else 0.25},
            drops={"vss": 0.5})
    Mos(d, "nmos", 2.7, 0.5, ["bcn"], ["bwb", "bcn"], -4.7, 1.8, {"bcn": (1, 0)}, {"bwb": 0.25, "bcn": 0.25},
        {"bwb": -5.19, "bcn": -0.17})
    d.hline(2, "en", 4.2, -17.0, 16.805)
    d.hline(2, "enb", 2.7, -10.0, -8.255)
    d.hline(2, "enb", 2.7, 12.605, 14.0)
    for x in (-10.0, 14.0):
        d.vline(3, "enb", x, 2.7, 3.4)
    d.hline(4, "enb", 3.4, -10.0, 14.0)

    # FOLDING SINKS
    # Two rows of three fingers, A B B over B A A, so each sink has its centroid in the middle.
    Mos(d, "nmos", 10, 20 / 3, ["bn"] * 3, ["fp", "vss", "fn", "vss"], -15.72, 5.6, {"bn": (1, 0)},
        {"fp": 2.0, "fn": 4.0, "vss": 6.0}, {"fp": -2.0, "fn": 2.0})
    Mos(d, "nmos", 10, 20 / 3, ["bn"] * 3, ["fn", "vss", "fp", "vss"], -15.72, 13.065, {"bn": (-1, 0)},
        {"fp": 2.0, "fn": 4.0, "vss": 6.0}, {"fp": -2.0, "fn": 2.0})
    d.vline(3, "vss", 15.57, 0.5, 19.065)

    # SINK BIAS, CASCODE BIAS AND P-CASCODE BIAS
    Mos(d, "nmos", 10, 6.67, ["bn"], ["bn", "bnd"], -16.7, 21.3, {"bn": (-1, 0)}, {"bn": 1.0, "bnd": 3.0})
    Mos(d, "nmos", 10, 6.67, ["bn"], ["bwb", "bwx"], -5.34, 21.3, {"bn": (-1, 0)}, {"bwb": 3.0, "bwx": 1.0})
    Mos(d, "nmos", 2, 2, ["bcb"] * 4, ["bpx", "bp"] * 2 + ["bpx"], 6.02, 21.3, {"bcb": (1, 0)},
        {"bp": 0.5, "bpx": 1.5}, {"bp": 8.1, "bpx": 16.55, "bcb": 12.35})
    d.hline(2, "bn", 20.9, -16.55, 0.0)
    d.vline(2, "bn", -16.55, 20.9, 22.3)
    d.vline(3, "bn", -8.0, 2.05, 20.9)
    d.vline(3, "bnd", -6.17, 2.8, 24.3)
    d.vline(3, "bwb", -5.19, 2.05, 24.3)
    d.vline(3, "bwx", 5.19, 2.8, 22.3)
    d.vline(3, "bpx", 16.55, 2.8, 22.8)

    # COMMON-MODE TAIL AND ITS BIAS DIODE
    Mos(d, "nmos", 2, 2, ["bcb"] * 8, ["ctx", "ct"] * 4 + ["ctx"], -14.88, 28.8, {"bcb": (1, 0)},
        {"ctx": 0.5, "ct": 1.5})
    Mos(d, "nmos", 2, 2, ["bcb"] * 4, ["bcx", "bcb"] * 2 + ["bcx"], 5.06, 28.8, {"bcb": (1, 0)},
        {"bcx": 0.5, "bcb": 1.5})
    d.hline(2, "bcb", 31.2, -13.54, 13.54)
    d.vline(2, "bcb", 7.59, 30.3, 31.2)
    d.vline(3, "ctx", -14.73, 2.8, 29.3)
    d.vline(3, "bcx", 9.97, 2.8, 29.3)
    d.vline(3, "bcb", 12.35, 2.05, 30.3)

    # COMMON-MODE SENSE PAIR AND N-CASCODES
    Mos(d, "nmos", 2, 10, ["sump", "vcm", "vcm", "sumn"], ["cs", "ct", "cg", "ct", "cs"], -4.91, 32.2,
        {"sump": (1, 0), "sumn": (1, 0), "vcm": (1, 1)}, {"ct": 9.4, "cs": 7.6, "cg": 5.8}, {"ct": -3.2, "cg": 0.6})
    d.vline(3, "ct", -3.2, 30.3, 41.6)
    for mirror in (False, True):
        Mos(d, "nmos", 1, 4, ["bcn", "bcn"], ["fp", "outp", "fp"], -9.0, 32.2, {"bcn": (1, 0)},
            {"fp": 0.5, "outp": 3.5}, {"fp": -2.0}, mirror=mirror)
    d.hline(2, "bcn", 36.6, -8.16, 16.91)
    d.vline(3, "bcn", -0.17, 2.05, 36.6)
    for side in (-1, 1):
        d.tap("ptap1", side * 18.1 - 0.5, 1.5, 1, 41.5, "vss")
        d.wire(1, "vss", side * 18.1 - 0.4, 0.9, side * 18.1 + 0.4, 1.6)

    # WELL AND WELL TAPS
    d.box(NWELL, -edge, 43.6, edge, 77.7)
    for y in (43.9, 76.4):
        d.tap("ntap1", -edge + 0.3, y, 2 * edge - 0.6, 1, "vdd")
        d.hline(2, "vdd", y + 0.5, 0.45 - edge, edge - 0.45)
    for side in (-1, 1):
        d.vline(3, "vdd", side * 18.3, 44.4, 76.9)

    # P-CASCODES AND LOADS
    # Each cascode has its drain between its two fingers, so that the chopped output carries one strip.
    for mirror in (False, True):
        Mos(d, "pmos", 1, 2, ["cg", "cg"], ["lp", "vdd", "lp"], -3.6, 45.7, {"cg": (1, 1)}, {"lp": 0.4},
            {"cg": 0.6, "lp": -4.49}, {"vdd": 44.4}, mirror=mirror)
        Mos(d, "pmos", 0.5, 4, ["bp", "bp"], ["lp", "outp", "lp"], -6.4, 45.7, {"bp": (1, 0)}, {"lp": 0.4, "outp": 3.6},
            {"outp": -7.47}, mirror=mirror)
        d.vline(3, "outp" if not mirror else "outn", 7.47 * (1 if mirror else -1), 35.7, 49.3)
    d.hline(2, "bp", 50.1, -5.96, 8.1)
    d.vline(3, "bp", 8.1, 21.8, 70.1)
    d.vline(3, "cg", 0.6, 38.0, 48.7)

    # COMMON-MODE DIODES AND PULL-UPS
    Mos(d, "pmos", 1, 2, ["cs", "cg"], ["cs", "vdd", "cg"], 8.5, 45.7, {"cs": (1, 0), "cg": (1, 1)},
        {"cs": 0.2, "cg": 0.2}, drops={"vdd": 44.4})
    d.hline(2, "cs", 48.1, 4.0, 9.34)
    d.hline(2, "cg", 48.7, 0.6, 14.51)
    d.vline(2, "cs", 8.65, 45.9, 48.1)
    d.vline(2, "cg", 11.41, 45.9, 48.7)
    d.vline(2, "cg", 14.51, 46.0, 48.7)
    d.vline(3, "cs", 4.0, 39.8, 48.1)
    Mos(d, "pmos", 0.13, 0.5, ["en"], ["cg", "vdd"], 15.5, 45.7, {"en": (1, 0)}, {"cg": 0.3}, {"cg": 14.51},
        {"vdd": 44.4})
    Mos(d, "pmos", 0.13, 0.5, ["en"], ["vdd", "igm"], -15.52, 45.7, {"en": (1, 0)}, {"igm": 0.3}, {"en": -17.0},
        {"vdd": 44.4})
    d.vline(3, "en", -17.0, 4.2, 46.6)
    d.hline(4, "en", 46.6, -17.0, 15.905)
    d.vline(3, "en", 15.905, 46.5, 46.7)
    d.vline(3, "igm", -14.86, 46.0, 63.6)

    # INPUT PAIR
    # Two rows of eight fingers in pairs, A B A B over B A B A, with a dummy at each end.
    row = ["tail", "tail"] + ["fp", "tail", "fn", "tail"] * 2 + ["tail"]
    gates = ["tail"] + ["inp", "inp", "inn", "inn"] * 2 + ["tail"]
    heads = {"inp": (1, 0), "inn": (1, 1), "tail": (1, 2)}
    tracks = {"tail": [0.6, 9.4], "fp": 4.0, "fn": 5.5}
    reach = {"inp": -4.0, "inn": 4.0, "fp": -2.0, "fn": 2.0}
    Mos(d, "pmos", 1, 10, gates, row, -7.05, 51.3, heads, tracks, reach)
    swap = {"fp": "fn", "fn": "fp", "inp": "inn", "inn": "inp"}
    Mos(d, "pmos", 1, 10, [swap.get(net, net) for net in gates], [swap.get(net, net) for net in row], -7.05, 64.0,
        heads, tracks, reach)
    for side in (-1, 1):
        d.vline(3, "tail", side * 6.21, 51.9, 75.6)
        d.vline(3, "inp" if side < 0 else "inn", side * 4.0, 61.7 if side < 0 else 62.3, 74.4 if side < 0 else 75.0)
        d.vline(3, "fp" if side < 0 else "fn", side * 2.0, 7.6 if side < 0 else 9.6, 68.0 if side < 0 else 69.5)

    # TAIL SOURCE AND BIAS MIRRORS
    for mirror in (False, True):
        Mos(d, "pmos", 2, 10, ["igm", "igm"], ["tail", "vdd", "tail"], -17.04, 51.3, {"igm": (1, 0)},
            {"tail": 0.6, "vdd": 9.4}, {"vdd": -18.3}, mirror=mirror)
    d.hline(2, "tail", 51.9, -16.89, 16.89)
    Mos(d, "pmos", 2, 10, ["igm"] * 3, ["vdd", "igm", "vdd", "bn"], -19.5, 64.0, {"igm": (-1, 0)},
        {"bn": 1.2, "igm": 3.0}, {"bn": -8.0}, {"vdd": 76.9})
    d.vline(2, "igm", -16.97, 63.6, 67.0)
    d.vline(3, "bn", -8.0, 20.9, 65.2)
    Mos(d, "pmos", 2, 5, ["igm", "igm"], ["bcb", "vdd", "bcn"], 12.0, 64.0, {"igm": (-1, 0)},
        {"bcb": 1.0, "bcn": 1.0, "vdd": 3.0}, {"bcb": 12.35})
    d.vline(3, "bcb", 12.35, 30.3, 65.0)
    d.vline(3, "bcn", 16.91, 36.6, 65.0)
    d.vline(3, "vdd", 14.53, 67.0, 76.9)
    d.hline(2, "igm", 63.6, -18.16, 15.72)
    d.vline(3, "igm", 14.5, 61.7, 63.6)
    Mos(d, "pmos", 2.5, 1, ["bp"], ["bp", "vdd"], 12.0, 69.6, {"bp": (1, 0)}, {"bp": 0.5}, {"bp": 8.1}, {"vdd": 76.9})
    d.vline(2, "bp", 12.15, 70.1, 71.0)
    for side in (-1, 1):
        d.tap("ntap1", side * 10.9 - 0.5, 51.3, 1, 24.6, "vdd")
        d.wire(1, "vdd", side * 10.9 - 0.4, 75.8, side * 10.9 + 0.4, 76.5)

    # PORTS
    d.pin(2, "vss", 0, 0.5)
    d.pin(2, "vdd", 0, 76.9)
    d.pin(3, "inp", -4.0, 68.0)
    d.pin(3, "inn", 4.0, 68.0)
    d.pin(3, "outp", -7.47, 44.0)
    d.pin(3, "outn", 7.47, 44.0)
    d.pin(2, "sump", -3.57, 42.6)
    d.pin(2, "sumn", 3.57, 42.6)
    d.pin(2, "igm", 0, 63.6)
    d.pin(2, "vcm", 0, 43.2)
    d.pin(2, "en", 0, 4.2)
    d.pin(4, "enb", 0, 3.4)
    return d


def main():
    build(int1)
    build(gm_fc)


if __name__ == "__main__":
    main()
