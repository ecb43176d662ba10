import math
import sys
from pathlib import Path

import gdstk

from kit import (CONT, METAL, NWELL, PIN, POLY, TEXT, TIES, TOPMETAL1, TOPVIA1, VIA, cell_name, draw_kit_cells, mos,
                 rectangle, write)

# DEVICE TABLE
# Sizes in um and nets as in spice/comparator.sp and its blocks, flattened.
# MOS: kind, total width, length, fingers, drain, gate, source.
# A device named more than once in ROWS is drawn as that many equal units in parallel.
MOS = {
    "xbias.xmr": ("nmos", 1.0, 0.2, 1, "nbias", "nbias", "source"),
    "xpreamp.xm1": ("nmos", 12.0, 0.5, 2, "pren", "inp", "ptail"),
    "xpreamp.xm2": ("nmos", 12.0, 0.5, 2, "prep", "inn", "ptail"),
    "xpreamp.xmf1": ("nmos", 8.0, 1.0, 1, "vdd", "pren", "prep"),
    "xpreamp.xmf2": ("nmos", 8.0, 1.0, 1, "vdd", "prep", "pren"),
    "xpreamp.xmd1": ("nmos", 4.0, 1.0, 1, "prep", "prep", "pren"),
    "xpreamp.xmd2": ("nmos", 4.0, 1.0, 1, "pren", "pren", "prep"),
    "xpreamp.xmt1": ("nmos", 1.0, 0.2, 1, "ptail", "nbias", "degen"),
    "xpreamp.xmt2": ("nmos", 1.0, 0.2, 1, "ptail", "nbias", "degen"),
    "xpreamp.xmt3": ("nmos", 1.0, 0.2, 1, "ptail", "nbias", "degen"),
    "xpreamp.xmt4": ("nmos", 1.0, 0.2, 1, "ptail", "nbias", "degen"),
    "xlatch.xmt": ("nmos", 4.0, 0.13, 2, "ltail", "clock", "vss"),
    "xlatch.xm1": ("nmos", 4.0, 0.2, 2, "latchn", "prep", "ltail"),
    "xlatch.xm2": ("nmos", 4.0, 0.2, 2, "latchp", "pren", "ltail"),
    "xlatch.xm3": ("nmos", 2.0, 0.13, 1, "outn", "outp", "latchn"),
    "xlatch.xm4": ("nmos", 2.0, 0.13, 1, "outp", "outn", "latchp"),
    "xlatch.xm5": ("pmos", 2.0, 0.13, 1, "outn", "outp", "vdd"),
    "xlatch.xm6": ("pmos", 2.0, 0.13, 1, "outp", "outn", "vdd"),
    "xlatch.xm7": ("pmos", 1.0, 0.13, 1, "outn", "clock", "vdd"),
    "xlatch.xm8": ("pmos", 1.0, 0.13, 1, "outp", "clock", "vdd"),
    "xlatch.xm9": ("pmos", 1.0, 0.13, 1, "latchn", "clock", "vdd"),
    "xlatch.xm10": ("pmos", 1.0, 0.13, 1, "latchp", "clock", "vdd"),
    "xlatch.xmln": ("nmos", 2.0, 2.0, 1, "vss", "latchn", "vss"),
    "xlatch.xmlp": ("nmos", 2.0, 2.0, 1, "vss", "latchp", "vss"),
    "xmsn1": ("nmos", 0.5, 0.13, 1, "clockb", "strobe", "vss"),
    "xmsp1": ("pmos", 1.0, 0.13, 1, "clockb", "strobe", "vdd"),
    "xmsn2": ("nmos", 2.0, 0.13, 2, "clock", "clockb", "vss"),
    "xmsp2": ("pmos", 4.0, 0.13, 2, "clock", "clockb", "vdd"),
    "xmbpn": ("nmos", 0.5, 0.13, 1, "setp", "outp", "vss"),
    "xmbpp": ("pmos", 1.0, 0.13, 1, "setp", "outp", "vdd"),
    "xmbnn": ("nmos", 0.5, 0.13, 1, "setn", "outn", "vss"),
    "xmbnp": ("pmos", 1.0, 0.13, 1, "setn", "outn", "vdd"),
    "xmhn1": ("nmos", 0.5, 0.13, 1, "hold", "setp", "vss"),
    "xmhn2": ("nmos", 0.5, 0.13, 1, "hold", "held", "vss"),
    "xmhp1": ("pmos", 2.0, 0.13, 1, "hstack", "setp", "vdd"),
    "xmhp2": ("pmos", 2.0, 0.13, 1, "hold", "held", "hstack"),
    "xmdn1": ("nmos", 0.5, 0.13, 1, "held", "setn", "vss"),
    "xmdn2": ("nmos", 0.5, 0.13, 1, "held", "hold", "vss"),
    "xmdp1": ("pmos", 2.0, 0.13, 1, "dstack", "setn", "vdd"),
    "xmdp2": ("pmos", 2.0, 0.13, 1, "held", "hold", "dstack"),
    "xmon": ("nmos", 0.5, 0.13, 1, "comp", "held", "vss"),
    "xmop": ("pmos", 1.0, 0.13, 1, "comp", "held", "vdd"),
    # dummies, every terminal on vss, so LVS drops them as shorted
    "dummy.pair_left": ("nmos", 3.0, 0.5, 1, "vss", "vss", "vss"),
    "dummy.pair_right": ("nmos", 3.0, 0.5, 1, "vss", "vss", "vss"),
}

# TRIM UNITS
# Bit k has 2^k unit fingers in its capacitor, switch and pull-up. The half step has one.
TRIM_FINGERS = [1, 2, 4, 8, 16]
TRIM_FINGER_WIDTH = 0.3
TRIM_CAP_LENGTH = 1.4
TRIM_SWITCH_LENGTH = 0.13
unit, cap, switch = TRIM_FINGER_WIDTH, TRIM_CAP_LENGTH, TRIM_SWITCH_LENGTH
MOS["xtrim.xch"] = ("nmos", unit, cap, 1, "platehalf", "latchn", "platehalf")
MOS["xtrim.xsh"] = ("nmos", unit, switch, 1, "platehalf", "trim_half", "vss")
MOS["xtrim.xuh"] = ("pmos", unit, switch, 1, "platehalf", "trim_half", "vdd")
MOS["dummy.cap"] = ("nmos", unit, cap, 1, "vss", "vss", "vss")
MOS["dummy.switch"] = ("nmos", unit, switch, 1, "vss", "vss", "vss")
MOS["dummy.pullup"] = ("pmos", unit, switch, 1, "vdd", "vdd", "vdd")
for bit, fingers in enumerate(TRIM_FINGERS):
    width = unit * fingers
    MOS[f"xtrim.xmin{bit}"] = ("nmos", 0.3, 0.13, 1, f"trimb{bit}", f"trim{bit}", "vss")
    MOS[f"xtrim.xmip{bit}"] = ("pmos", 0.6, 0.13, 1, f"trimb{bit}", f"trim{bit}", "vdd")
    MOS[f"xtrim.xcn{bit}"] = ("nmos", width, cap, fingers, f"platen{bit}", "latchn", f"platen{bit}")
    MOS[f"xtrim.xsn{bit}"] = ("nmos", width, switch, fingers, f"platen{bit}", f"trim{bit}", "vss")
    MOS[f"xtrim.xun{bit}"] = ("pmos", width, switch, fingers, f"platen{bit}", f"trim{bit}", "vdd")
    MOS[f"xtrim.xcp{bit}"] = ("nmos", width, cap, fingers, f"platep{bit}", "latchp", f"platep{bit}")
    MOS[f"xtrim.xsp{bit}"] = ("nmos", width, switch, fingers, f"platep{bit}", f"trimb{bit}", "vss")
    MOS[f"xtrim.xup{bit}"] = ("pmos", width, switch, fingers, f"platep{bit}", f"trimb{bit}", "vdd")

# rppd: width, leg length and bends of every unit, six legs of 14.06 um, which the model
# counts as the 88 um of an unfolded unit. Then each unit's nets at its two heads.
FOLD = (0.5, 14.06, 5)
RPPD = {
    "xbias.xrb1": ("vdd", "top1"),
    "xbias.xrb2": ("top1", "top2"),
    "xbias.xrb3": ("top2", "top3"),
    "xbias.xrb4": ("top3", "nbias"),
    "xbias.xrs1": ("source", "shift1"),
    "xbias.xrs2": ("shift1", "shift2"),
    "xbias.xrs3": ("shift2", "shift3"),
    "xbias.xrs4": ("shift3", "vss"),
    "xpreamp.xrl1": ("vdd", "loadn"),
    "xpreamp.xrl2": ("loadn", "pren"),
    "xpreamp.xrl3": ("vdd", "loadp"),
    "xpreamp.xrl4": ("loadp", "prep"),
    "xpreamp.xrt1": ("degen", "vss"),
}

# cap_cmim: width, length, top plate; the bottom plate is vss
CMIM = {
    "xpreamp.xcn": (8.2, 8.2, "pren"),
    "xpreamp.xcp": (8.2, 8.2, "prep"),
}

PORTS = ["inp", "inn", "strobe", "trim0", "trim1", "trim2", "trim3", "trim4", "trim_half", "comp", "vdd", "vss"]
PROBES = ["setp", "setn"]
# Signal pairs, the left net first. Each gets mirrored spines between vss shields.
PAIRS = [("inp", "inn"), ("pren", "prep"), ("latchp", "latchn"), ("outp", "outn"), ("setp", "setn")]
# Every net and its image in the mirror
MIRROR = dict(PAIRS + [("hold", "held"), ("hstack", "dstack"), ("loadn", "loadp"), ("platehalf", "vss")]
              + [(f"platen{bit}", f"platep{bit}") for bit in range(5)] + [(f"trim{bit}", f"trimb{bit}") for bit in range(5)])
MIRROR.update({b: a for a, b in list(MIRROR.items()) if b != "vss"})
# Devices drawn without an image: the complement inverters, the output driver, the bias replica
# and the half-step unit, whose image is a dummy.
UNPAIRED = {"xbias.xmr", "xmon", "xmop", "xtrim.xch", "dummy.cap", "xtrim.xsh", "dummy.switch", "xtrim.xuh",
            "dummy.pullup"} | {f"xtrim.xmin{bit}" for bit in range(5)} | {f"xtrim.xmip{bit}" for bit in range(5)}


def image(name):
    """The device drawn at the mirrored place."""
    swaps = {"xpreamp.xm1": "xpreamp.xm2", "xpreamp.xmf1": "xpreamp.xmf2", "xpreamp.xmd1": "xpreamp.xmd2",
             "xlatch.xm1": "xlatch.xm2", "xlatch.xm3": "xlatch.xm4", "xlatch.xm5": "xlatch.xm6",
             "xlatch.xm7": "xlatch.xm8", "xlatch.xm9": "xlatch.xm10", "xlatch.xmln": "xlatch.xmlp",
             "xmbnn": "xmbpn", "xmbnp": "xmbpp", "xmdn1": "xmhn1", "xmdn2": "xmhn2", "xmdp1": "xmhp1",
             "xmdp2": "xmhp2", "xtrim.xch": "dummy.cap", "xtrim.xsh": "dummy.switch", "xtrim.xuh": "dummy.pullup",
             "dummy.pair_left": "dummy.pair_right", "xpreamp.xrl1": "xpreamp.xrl3", "xpreamp.xrl2": "xpreamp.xrl4"}
    swaps.update({f"xtrim.x{kind}n{bit}": f"xtrim.x{kind}p{bit}" for kind in "csu" for bit in range(5)})
    swaps.update({b: a for a, b in list(swaps.items())})
    return swaps.get(name, name)


# COMMON CENTROID TRIM CAPACITORS
# Four rows of eight units a side. Units pair up point-symmetrically about the middle of the
# block, the pairs nearest the middle going to the smallest bits, so every bit has its centroid there.
# about 5 um between capacitor rows and 2.9 um between units
ROW_PITCH, UNIT_PITCH = 5.0, 2.9


def trim_grid(rows=4, columns=8):
    places = [(r, c) for r in range(rows) for c in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = sorted({tuple(sorted([p, (rows - 1 - p[0], columns - 1 - p[1])])) for p in places},
                   key=lambda pair: (abs(pair[0][0] - centre[0]) * ROW_PITCH) ** 2
                   + (abs(pair[0][1] - centre[1]) * UNIT_PITCH) ** 2)
    outer = ["xtrim.xcn4", "xtrim.xcn3", "xtrim.xcn4"] * 4
    names = [("xtrim.xcn0", "xtrim.xch"), "xtrim.xcn1", "xtrim.xcn2", "xtrim.xcn2"] + outer
    grid = [[None] * columns for _ in range(rows)]
    for (a, b), name in zip(pairs, names):
        first, second = name if isinstance(name, tuple) else (name, name)
        grid[a[0]][a[1]], grid[b[0]][b[1]] = first, second
    return grid


# FLOORPLAN
# Rows from the bottom: kind, flipped (gates and drains face down), outer part of the left half
# (the trim bank), and the middle part, whole. The right half is the image of the left.
# "tap" is a substrate tie in an nmos row and a well tie in a pmos row.
A, B = "xpreamp.xm1", "xpreamp.xm2"
CAPS = [[image(name) for name in row] for row in trim_grid()]
SIDE_SWITCHES = ["dummy.switch"] + [f"xtrim.xsp{bit}" for bit in (4, 3, 2, 1, 0)]
SIDE_PULLUPS = ["dummy.pullup"] + [f"xtrim.xup{bit}" for bit in (4, 3, 2, 1, 0)]
FLOOR = [
    ("nmos", True, [], ["tap", "dummy.pair_left", A, A, A, A, B, B, B, B, "dummy.pair_right", "tap"]),
    ("nmos", True, [], ["tap", "xpreamp.xmf2", "xpreamp.xmf2", "xpreamp.xmd2", "xpreamp.xmt1", "xpreamp.xmt2",
                        "xbias.xmr", "xpreamp.xmt3", "xpreamp.xmt4", "xpreamp.xmd1", "xpreamp.xmf1", "xpreamp.xmf1",
                        "tap"]),
    ("nmos", True, CAPS[0], ["xmsn2", "xmsn1", "xmsn2"]),
    ("nmos", False, CAPS[1], ["xlatch.xmlp", "xlatch.xm4", "xlatch.xm2", "xlatch.xmt", "xlatch.xmt", "xlatch.xm1",
                              "xlatch.xm3", "xlatch.xmln"]),
    ("pmos", True, SIDE_PULLUPS, ["xlatch.xm10", "xlatch.xm8", "xlatch.xm6", "xmsp2", "xmsp1", "xmsp2", "xlatch.xm5",
                                  "xlatch.xm7", "xlatch.xm9"]),
    ("nmos", False, CAPS[2], []),
    ("nmos", True, CAPS[3], [f"xtrim.xmin{bit}" for bit in range(3)] + ["xmon"]
     + [f"xtrim.xmin{bit}" for bit in (3, 4)]),
    ("nmos", True, SIDE_SWITCHES, ["xmbpn", "xmhn1", "xmhn2", "xmdn2", "xmdn1", "xmbnn"]),
    ("pmos", False, [], ["tap"] + [f"xtrim.xmip{bit}" for bit in range(3)]
     + ["xmbpp", "xmhp1", "xmhp2", "xmdp2", "xmdp1", "xmbnp"]
     + [f"xtrim.xmip{bit}" for bit in (3, 4)] + ["xmop", "tap"]),
]


def full_rows(floor):
    rows = []
    for kind, flipped, side, middle in floor:
        if side:
            middle = ["tap"] + middle + ["tap"] if middle else ["tap"]
            entries = ["tap"] + side + middle + [image(name) for name in reversed(side)] + ["tap"]
        else:
            entries = middle if middle[0] == "tap" else ["tap"] + middle + ["tap"]
        rows.append((kind, flipped, True, entries))
    return rows


def check_mirror(rows):
    """Each device faces its image, with every net swapped, unless it is one of the few unpaired."""
    for _, _, _, entries in rows:
        for left, right in zip(entries, reversed(entries)):
            if "tap" in (left, right) or left in UNPAIRED or right in UNPAIRED:
                continue
            kind, width, length, fingers, *nets = MOS[left]
            if MOS[right] != (kind, width, length, fingers, *[MIRROR.get(net, net) for net in nets]):
                sys.exit(f"{right} is no image of {left}")


ROWS = full_rows(FLOOR)
check_mirror(ROWS)
# each output's two loads on its own side of the axis, the bias strings interleaved around them
RESISTOR_ORDER = ["xbias.xrs1", "xbias.xrb1", "xbias.xrs2", "xbias.xrb2", "xpreamp.xrl1", "xpreamp.xrl2", "xpreamp.xrt1",
                  "xpreamp.xrl4", "xpreamp.xrl3", "xbias.xrb3", "xbias.xrs3", "xbias.xrb4", "xbias.xrs4"]
RESISTOR_GAP = 0.5
DEVICE_GAP = 0.7
TRACK_PITCH = 0.55
SPINE_PITCH = 0.6

top = gdstk.Cell("comparator")


def rect(layer, x0, y0, x1, y1):
    rectangle(top, layer, x0, y0, x1, y1)


def cut(level, x, y):
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# KIT DEVICES
# MOS WIRING
# Local frame of the kit's cell: strips of contacts every l + 0.38 um, gates between them.
# Gates join in a poly bar above the active, sources in a Metal1 bar below it,
# drains in a Metal2 bar across it. Each bar has one via where its riser starts.
def mos_frame(width, length, fingers, drain, gate, source):
    finger = width / fingers
    pitch = length + 0.38
    strips = [0.15 + i * pitch for i in range(fingers + 1)]
    gates = [0.34 + i * pitch + length / 2 for i in range(fingers)]
    shapes, terminals = [], []

    # GATE BAR
    reach = max(length / 2, 0.15)
    shapes.append((POLY, gates[0] - reach, finger + 0.16, gates[-1] + reach, finger + 0.46))
    for x in gates:
        shapes.append((CONT, x - 0.08, finger + 0.23, x + 0.08, finger + 0.39))
    shapes.append((METAL[1], 0.0, finger + 0.18, max(gates[-1] + 0.13, 0.40), finger + 0.44))
    terminals.append((gate, 0.15, finger + 0.31, 1))

    # SOURCE BAR
    tied = strips if drain == source else strips[0::2]
    for x in tied:
        shapes.append((METAL[1], x - 0.08, -0.18, x + 0.08, 0.0))
    shapes.append((METAL[1], 0.0, -0.44, max(tied[-1] + 0.08, 0.40), -0.18))
    terminals.append((source, 0.15, -0.31, -1))

    # DRAIN BAR
    if drain != source:
        drains = strips[1::2]
        for x in drains:
            shapes.append((METAL[1], x - 0.17, finger / 2 - 0.145, x + 0.17, finger / 2 + 0.145))
            shapes.append((VIA[1], x - 0.095, finger / 2 - 0.095, x + 0.095, finger / 2 + 0.095))
        shapes.append((METAL[2], drains[0] - 0.15, finger / 2 - 0.11, drains[-1] + 0.15, finger / 2 + 0.11))
        terminals.append((drain, drains[0], finger / 2, 1))
    extent = fingers * pitch + 0.30
    return extent, finger, shapes, terminals


class Placement:
    """Maps a device's local frame to the layout: flipped about its active's middle, mirrored about its own width."""

    def __init__(self, x, y, extent, height, flipped, mirrored):
        self.x, self.y, self.extent, self.height = x, y, extent, height
        self.flipped, self.mirrored = flipped, mirrored

    def point(self, x, y):
        return (self.x + (self.extent - x if self.mirrored else x), self.y + (self.height - y if self.flipped else y))

    def reference(self, cell):
        origin = self.point(0.0, 0.0)
        rotation = math.pi if self.mirrored else 0.0
        return gdstk.Reference(cell, origin, rotation=rotation, x_reflection=self.flipped != self.mirrored)


# DEVICE INSTANCES
def units(name, rows):
    return sum(row[3].count(name) for row in rows)


def row_devices(rows):
    """Yields, per row, each entry with its kit cell request, frame and terminals in local units."""
    for kind, flipped, mirrored, entries in rows:
        placed = []
        for entry in entries:
            if entry == "tap":
                pcell, parameters = TIES[kind]
                placed.append(("tap", pcell, parameters, None))
                continue
            device_kind, width, length, fingers, drain, gate, source = MOS[entry]
            count = units(entry, rows)
            each = max(fingers // count, 1)
            frame = mos_frame(width / count, length, each, drain, gate, source)
            pcell, parameters = mos(device_kind, width / count, length, each)
            placed.append((entry, pcell, parameters, frame))
        yield kind, flipped, mirrored, placed


def order(net):
    """Track order in a channel: signal pairs first, each beside its image, then vss, other nets and vdd."""
    for index, pair in enumerate(PAIRS):
        if net in pair:
            return 0, index, net
    base = min(net, MIRROR.get(net, net))
    return {"vss": 1, "vdd": 3}.get(net, 2), base, net


def tap_centre(cell):
    """Centre of a tie's Metal1, in its own frame."""
    (x0, y0), (x1, y1) = gdstk.Polygon([p for polygon in cell.get_polygons(layer=8, datatype=0)
                                        for p in polygon.points]).bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def resistor_ends(cell):
    """Centres of the two Metal1 heads of a folded rppd, both at its lower end, left one first."""
    heads = sorted(((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1)
                   in (polygon.bounding_box() for polygon in cell.get_polygons(layer=8, datatype=0)) if y1 < 0)
    return heads[0], heads[-1]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    rows = list(row_devices(ROWS))

    # KIT CELLS
    requests = {}
    for _, _, _, placed in rows:
        for _, pcell, parameters, _ in placed:
            requests[cell_name(pcell, parameters)] = (pcell, parameters)
    width, length, bends = FOLD
    fold = {"w": f"{width:g}u", "l": f"{length:g}u", "b": bends}
    requests[cell_name("rppd", fold)] = ("rppd", fold)
    for width, length, _ in CMIM.values():
        parameters = {"w": f"{width:g}u", "l": f"{length:g}u"}
        requests[cell_name("cmim", parameters)] = ("cmim", parameters)
    cells = draw_kit_cells(requests, output, "comparator_devices")
    resistor = cells[cell_name("rppd", fold)]

    # ROW WIDTHS
    widths = []
    for kind, _, _, placed in rows:
        total = 0.0
        for entry, pcell, parameters, frame in placed:
            if frame is None:
                (x0, _), (x1, _) = cells[cell_name(pcell, parameters)].bounding_box()
                total += x1 - x0
            else:
                total += frame[0]
        widths.append(total + DEVICE_GAP * (len(placed) - 1))
    (r0, r_low), (r1, r_high) = resistor.bounding_box()
    resistor_pitch = r1 - r0 + RESISTOR_GAP
    resistors_width = resistor_pitch * len(RESISTOR_ORDER) - RESISTOR_GAP
    rows_width = max(widths + [resistors_width])
    axis = rows_width / 2

    # DEVICE X AND RISERS
    # risers[channel] lists (net, x, from below); channel k lies below row k.
    risers = {k: [] for k in range(len(rows) + 1)}
    laid = []
    for index, ((kind, flipped, mirrored, placed), width) in enumerate(zip(rows, widths)):
        x = axis - width / 2
        row = []
        for position, (entry, pcell, parameters, frame) in enumerate(placed):
            cell = cells[cell_name(pcell, parameters)]
            middle = len(placed) % 2 and position == len(placed) // 2
            right_half = mirrored and position >= len(placed) / 2 and not middle
            if frame is None:
                (x0, _), (x1, _) = cell.bounding_box()
                net = "vss" if kind == "nmos" else "vdd"
                centre = tap_centre(cell)
                item = {"cell": cell, "x": x - x0, "left": x, "right": x + x1 - x0, "tap": net, "centre": centre}
                risers[index + 1 if flipped else index].append((net, x - x0 + centre[0], flipped))
                x += (x1 - x0) + DEVICE_GAP
            else:
                extent, finger, shapes, terminals = frame
                place = Placement(x, 0.0, extent, finger, flipped, right_half)
                for net, tx, ty, direction in terminals:
                    upward = (direction > 0) != flipped
                    risers[index + 1 if upward else index].append((net, place.point(tx, ty)[0], upward))
                item = {"cell": cell, "x": x, "left": x, "right": x + extent, "frame": frame, "mirrored": right_half}
                x += extent + DEVICE_GAP
            row.append(item)
        laid.append(row)

    # RESISTOR ENDS
    # The folded resistors stand upside down under the first channel, both heads facing it.
    # Right of the axis the ends swap, so that each resistor is the image of its partner.
    heads = resistor_ends(resistor)
    resistor_x = []
    for position, name in enumerate(RESISTOR_ORDER):
        x = axis - resistors_width / 2 + position * resistor_pitch - r0
        nets = RPPD[name] if position < len(RESISTOR_ORDER) // 2 else RPPD[name][::-1]
        ends = [(net, x + hx, hy) for net, (hx, hy) in zip(nets, heads)]
        resistor_x.append((name, x, ends))
        for net, ex, _ in ends:
            risers[0].append((net, ex, True))

    # SPINES
    # Metal4 runs over the whole block. A net on more than one track, or a port, gets vertical
    # spines: a pair's two nets on mirrored slots between vss shields, any other net on the axis
    # or on a mirrored pair of slots, so that every net loads both halves alike.
    reach = int(rows_width / 2 / SPINE_PITCH)
    slots = [axis + k * SPINE_PITCH for k in range(-reach, reach + 1)]
    spines = {}
    signal = {net for pair in PAIRS for net in pair}

    def taken(slot):
        return any(abs(slot - t) < 0.3 for xs in spines.values() for t in xs)

    def riser_xs(net):
        return [x for items in risers.values() for name, x, _ in items if name == net]

    def shield(slot):
        for side in (slot - SPINE_PITCH, slot + SPINE_PITCH):
            if slots[0] - 0.01 < side < slots[-1] + 0.01 and not taken(side):
                spines.setdefault("vss", []).append(side)

    def free_pair(x, quiet):
        """The free slot nearest x, left of the axis, whose image is free too."""
        def fits(s):
            around = [s - SPINE_PITCH, s + SPINE_PITCH] if quiet else []
            return all(not taken(t) and not taken(2 * axis - t) for t in [s] + around)
        choices = [s for s in slots if s < axis - 1.0 and fits(s)]
        return min(choices, key=lambda s: abs(s - x))

    def add_spines(net):
        if net in spines:
            return
        mate = MIRROR.get(net)
        xs = riser_xs(net)
        middle = sum(xs) / len(xs) if xs else axis
        if mate and mate != "vss":
            left_net = net if middle < axis else mate
            if mate in spines:
                spines[net] = [2 * axis - x for x in spines[mate]]
                return
            left_xs = riser_xs(left_net)
            slot = free_pair(sum(left_xs) / len(left_xs) if left_xs else axis - 2, net in signal)
            spines[left_net], spines[MIRROR[left_net]] = [slot], [2 * axis - slot]
            if net in signal:
                shield(slot)
                shield(2 * axis - slot)
            return
        if not taken(axis) and not taken(axis - SPINE_PITCH) and not taken(axis + SPINE_PITCH):
            spines[net] = [axis]
            return
        left = [x for x in xs if x < axis]
        slot = free_pair(sum(left) / len(left) if left else axis, False)
        spines[net] = [slot, 2 * axis - slot]

    # The two capacitors sit at the outer ends, each island on the far side of its plate.
    (left, left_net), (right, right_net) = [(name, CMIM[name][2]) for name in sorted(CMIM)]
    spines[left_net], spines[right_net] = [slots[1]], [slots[-2]]
    cap_places = {left: (slots[1] + 1.2, slots[1]), right: (slots[-2] - 9.4, slots[-2])}
    spines["vss"] = []
    for name, (x, _) in sorted(cap_places.items()):
        ground = min((s for s in slots if not taken(s)), key=lambda s: abs(s - x - CMIM[name][0] / 2))
        spines["vss"].append(ground)
    shield(slots[1])
    shield(slots[-2])

    channels_of = {}
    for channel, items in risers.items():
        for net, _, _ in items:
            channels_of.setdefault(net, set()).add(channel)
    for net in sorted(channels_of, key=order):
        if len(channels_of[net]) > 1 or net in PORTS:
            add_spines(net)

    # TRACKS
    # Nets reached from both sides share a track in the middle of the channel, ordered so
    # that a riser from below never passes one from above at the same place. A net and its
    # image share one track when their spans do not meet.
    def reach(xs, net):
        """A net that is its own image runs as far on both sides of the axis."""
        return xs + [2 * axis - x for x in xs] if MIRROR.get(net, net) == net else xs

    def span(channel, net):
        xs = reach([x for name, x, _ in risers[channel] if name == net] + spines.get(net, []), net)
        return min(xs) - 0.6, max(xs) + 0.6

    def meets(a, b, items):
        """A riser of a from below meets one of b from above, so a's track must lie lower."""
        return any(net == a and up and other == b and not up2 and abs(x - x2) < 0.45
                   for net, x, up in items for other, x2, up2 in items)

    def group(channel, nets, shared=False):
        """Tracks that stay together: a net alone, a net and its image on one track where their
        spans do not meet, or a signal pair on two tracks between two vss tracks. Among the
        shared nets, a signal pair whose risers meet both ways is left out, for a pair of
        tracks below and another above."""
        done, groups = set(), []
        for net in sorted(nets, key=order):
            if net in done:
                continue
            mate = MIRROR.get(net)
            if mate in nets and mate not in done and mate != net:
                (a0, a1), (b0, b1) = span(channel, net), span(channel, mate)
                if a1 < b0 or b1 < a0:
                    groups.append(((net, mate),))
                    done |= {net, mate}
                    continue
                first, second = (mate, net) if shared and meets(mate, net, risers[channel]) else (net, mate)
                if net in signal:
                    if not (shared and meets(second, first, risers[channel])):
                        shield = (f"shield {first} {second}",)
                        groups.append((shield, (first,), (second,), shield))
                    done |= {net, mate}
                    continue
            groups.append(((net,),))
            done.add(net)
        if shared:
            return groups
        # Tracks that are their own image and whose spans do not meet share a y, first fit.
        def plain(g):
            return len(g) == 1 and not set(g[0]) & signal and {MIRROR.get(n, n) for n in g[0]} == set(g[0])

        packed = []
        for g in groups:
            nets = g[0]
            fits = [h for h in packed if plain(g) and plain(h)
                    and all(span(channel, a)[1] < span(channel, b)[0] or span(channel, b)[1] < span(channel, a)[0]
                            for a in nets for b in h[0])]
            if fits:
                packed[packed.index(fits[0])] = (fits[0][0] + nets,)
            else:
                packed.append(g)
        return packed

    def nets_of(g):
        return {net for track in g for net in track if not net.startswith("shield")}

    def laid_out(groups, where):
        return [[("vss", net) if net.startswith("shield") else (net, where) for net in track]
                for g in groups for track in g]

    while True:
        tracks = {}
        for channel, items in risers.items():
            below = {net for net, _, up in items if up}
            above = {net for net, _, up in items if not up}
            shared = group(channel, below & above, shared=True)
            while True:
                after = {g: set() for g in shared}
                for g in shared:
                    for h in shared:
                        if h != g and any(meets(a, b, items) for a in nets_of(g) for b in nets_of(h)):
                            after[g].add(h)
                ordered, cycle = [], None
                while len(ordered) < len(shared):
                    left_over = [g for g in shared if g not in ordered]
                    ready = [g for g in left_over if not any(g in after[m] for m in left_over)]
                    if not ready:
                        cycle = max(left_over, key=lambda g: len(after[g]))
                        break
                    ordered.append(ready[0])
                if cycle is None:
                    break
                shared.remove(cycle)
            both = {net for g in shared for net in nets_of(g)}
            tracks[channel] = laid_out(group(channel, below - both), "below") + laid_out(ordered, "both") \
                + laid_out(group(channel, above - both), "above")
        # A net on two tracks anywhere needs a spine to join them.
        count = {}
        for channel, slots_here in tracks.items():
            for track in slots_here:
                for net, _ in track:
                    count[net] = count.get(net, 0) + 1
        missing = [net for net, n in count.items() if n > 1 and net not in spines]
        if not missing:
            break
        for net in sorted(missing, key=order):
            add_spines(net)

    # HEIGHTS
    def row_extent(row):
        low, high = 0.0, 0.0
        for item in row:
            if "tap" in item:
                (_, y0), (_, y1) = item["cell"].bounding_box()
                low, high = min(low, y0), max(high, y1)
            else:
                finger = item["frame"][1]
                low, high = min(low, -0.46), max(high, finger + 0.46)
        return low, high

    resistor_y = r_high - r_low
    channel_bottom, channel_top, row_y = {}, {}, {}
    y = resistor_y + 0.3
    for index in range(len(rows)):
        channel_bottom[index] = y
        channel_top[index] = y + 0.9 + (max(len(tracks[index]), 1) - 1) * TRACK_PITCH
        low, high = row_extent(laid[index])
        row_y[index] = channel_top[index] + 0.35 - low
        y = row_y[index] + high + 0.35
    channel_bottom[len(rows)] = y

    def track_y(channel, net, side):
        for i, track in enumerate(tracks[channel]):
            if any(name == net and where in ("both", side) for name, where in track):
                return channel_bottom[channel] + 0.45 + i * TRACK_PITCH
        raise KeyError((channel, net, side))

    ends = {}

    # Two risers of one net that meet a track side by side share one Via2 and a bridge.
    def riser(net, x, y_from, channel, up):
        target = track_y(channel, net, "below" if up else "above")
        rect(METAL[2], x - 0.11, min(y_from, target) - 0.15, x + 0.11, max(y_from, target) + 0.15)
        cut(1, x, y_from)
        found = ends.setdefault((channel, target, net), [])
        close = [other for other in found if abs(other - x) < 0.45]
        if close:
            rect(METAL[2], min(x, close[0]) - 0.11, target - 0.15, max(x, close[0]) + 0.11, target + 0.15)
        else:
            cut(2, x, target)
        found.append(x)

    # DEVICES
    for index, (kind, flipped, mirrored, placed) in enumerate(rows):
        base = row_y[index]
        for item in laid[index]:
            if "tap" in item:
                top.add(gdstk.Reference(item["cell"], (item["x"], base)))
                cx, cy = item["centre"]
                riser(item["tap"], item["x"] + cx, base + cy, index + 1 if flipped else index, flipped)
                continue
            extent, finger, shapes, terminals = item["frame"]
            place = Placement(item["x"], base, extent, finger, flipped, item["mirrored"])
            top.add(place.reference(item["cell"]))
            for layer, x0, y0, x1, y1 in shapes:
                (a, b), (c, d) = place.point(x0, y0), place.point(x1, y1)
                rect(layer, a, b, c, d)
            for net, tx, ty, direction in terminals:
                upward = (direction > 0) != flipped
                px, py = place.point(tx, ty)
                riser(net, px, py, index + 1 if upward else index, upward)

        # WELL
        # One NWell over the row, so the kit cells' own wells merge.
        if kind == "pmos":
            y0, y1 = base, base
            for item in laid[index]:
                if "tap" in item:
                    (_, a), (_, b) = item["cell"].bounding_box()
                    y0, y1 = min(y0, base + a), max(y1, base + b)
                else:
                    y0, y1 = min(y0, base - 0.31), max(y1, base + item["frame"][1] + 0.31)
            x0 = laid[index][0]["left"] - 0.31
            x1 = laid[index][-1]["right"] + 0.31
            rect(NWELL, x0, y0, x1, y1)

    # RESISTORS
    for name, x, resistor_ends_here in resistor_x:
        top.add(gdstk.Reference(resistor, (x, resistor_y + r_low), x_reflection=True))
        for net, ex, hy in resistor_ends_here:
            riser(net, ex, resistor_y + r_low - hy, 0, True)

    # SHIELD TRACKS
    for channel, listed in tracks.items():
        for i, track in enumerate(listed):
            if track[0][1].startswith("shield"):
                xs = [x for net in track[0][1].split()[1:] for x in span(channel, net)]
                ends[(channel, channel_bottom[channel] + 0.45 + i * TRACK_PITCH, "vss")] = [min(xs), max(xs)]

    # SPINE CONNECTIONS
    by_net = {}
    for (channel, y_track, net), xs in ends.items():
        by_net.setdefault(net, []).append((channel, y_track, xs))
    spine_low, spine_high = {}, {}
    for net, xs in spines.items():
        ys = [y_track for _, y_track, _ in by_net.get(net, [])]
        if not ys:
            continue
        for x in xs:
            for y_track in ys:
                cut(3, x, y_track)
        spine_low[net], spine_high[net] = min(ys), max(ys)

    for (channel, y_track, net), xs in ends.items():
        reach_xs = reach(xs + spines.get(net, []), net)
        middle, half = (min(reach_xs) + max(reach_xs)) / 2, max((max(reach_xs) - min(reach_xs)) / 2 + 0.15, 0.4)
        rect(METAL[3], middle - half, y_track - 0.11, middle + half, y_track + 0.11)

    # PREAMP OUTPUT CAPACITORS
    # Each top plate goes on TopMetal1 to a Metal5 island on its own spine; the bottom plate sits on a vss spine.
    for (name, (cx, xi)), ground in zip(sorted(cap_places.items()), spines["vss"]):
        width, length, net = CMIM[name]
        cy = channel_bottom[1]
        top.add(gdstk.Reference(cells[cell_name("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})], (cx, cy)))
        middle = cy + length / 2
        rect(TOPMETAL1, cx + width / 2, middle - 0.82, xi + (0.63 if xi > cx else -0.63), middle + 0.82)
        rect(TOPVIA1, xi - 0.21, middle - 0.21, xi + 0.21, middle + 0.21)
        rect(METAL[5], xi - 0.31, middle - 0.31, xi + 0.31, middle + 0.31)
        cut(4, xi, middle)
        spine_low[net], spine_high[net] = min(spine_low[net], middle), max(spine_high[net], middle)
        for k in range(5):
            cut(4, ground, cy + 1.5 + k * 1.3)
        spine_low["vss"] = min(spine_low["vss"], cy + 1.5)
        spine_high["vss"] = max(spine_high["vss"], cy + 1.5 + 4 * 1.3)

    for net, xs in spines.items():
        if net not in spine_low:
            continue
        middle = (spine_low[net] + spine_high[net]) / 2
        half = max((spine_high[net] - spine_low[net]) / 2 + 0.15, 0.5)
        for x in xs:
            rect(METAL[4], x - 0.11, middle - half, x + 0.11, middle + half)

    # LABELS
    for net in PORTS:
        x, y_label = spines[net][-1], (spine_low[net] + spine_high[net]) / 2
        rect((METAL[4][0], PIN), x - 0.11, y_label - 0.3, x + 0.11, y_label + 0.3)
        top.add(gdstk.Label(net, (x, y_label), layer=METAL[4][0], texttype=PIN))
    for net in PROBES:
        _, y_track, xs = by_net[net][0]
        top.add(gdstk.Label(net, (xs[0], y_track), layer=METAL[3][0], texttype=TEXT))

    width, height = write(top, output)
    print(f"comparator: {width:.2f} um by {height:.2f} um, {width * height:.0f} um2, "
          f"{sum(map(len, spines.values()))} spines")


if __name__ == "__main__":
    main()
