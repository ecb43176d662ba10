import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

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
    "dummy.pair_left": ("nmos", 6.0, 0.5, 1, "vss", "vss", "vss"),
    "dummy.pair_right": ("nmos", 6.0, 0.5, 1, "vss", "vss", "vss"),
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

# rppd: width, length, net at the lower end, net at the upper end
RPPD = {
    "xbias.xrb1": (0.5, 88.0, "vdd", "top1"),
    "xbias.xrb2": (0.5, 88.0, "top2", "top1"),
    "xbias.xrb3": (0.5, 88.0, "top2", "top3"),
    "xbias.xrb4": (0.5, 88.0, "nbias", "top3"),
    "xbias.xrs1": (0.5, 88.0, "source", "shift1"),
    "xbias.xrs2": (0.5, 88.0, "shift2", "shift1"),
    "xbias.xrs3": (0.5, 88.0, "shift2", "shift3"),
    "xbias.xrs4": (0.5, 88.0, "vss", "shift3"),
    "xpreamp.xrl1": (0.5, 88.0, "vdd", "loadn"),
    "xpreamp.xrl2": (0.5, 88.0, "pren", "loadn"),
    "xpreamp.xrl3": (0.5, 88.0, "vdd", "loadp"),
    "xpreamp.xrl4": (0.5, 88.0, "prep", "loadp"),
    "xpreamp.xrt1": (0.5, 88.0, "degen", "vss"),
}

# cap_cmim: width, length, top plate; the bottom plate is vss
CMIM = {
    "xpreamp.xcn": (8.2, 8.2, "pren"),
    "xpreamp.xcp": (8.2, 8.2, "prep"),
}

PORTS = ["inp", "inn", "strobe", "trim0", "trim1", "trim2", "trim3", "trim4", "trim_half", "comp", "vdd", "vss"]
PROBES = ["setp", "setn"]
PAIRS = [("inp", "inn"), ("pren", "prep"), ("latchn", "latchp"), ("outn", "outp"), ("setn", "setp")]

# FLOORPLAN
# Rows from the bottom: kind, flipped (gates and drains face down), mirrored about the axis, devices.
# "tap" is a substrate tie in an nmos row and a well tie in a pmos row.
ROWS = [
    ("nmos", True, True, ["tap", "dummy.pair_left", "xpreamp.xm1", "xpreamp.xm2",
                          "xpreamp.xm2", "xpreamp.xm1", "dummy.pair_right", "tap"]),
    ("nmos", True, False, ["tap", "xpreamp.xmf1", "xpreamp.xmd1", "xpreamp.xmt1", "xpreamp.xmt2", "xbias.xmr",
                           "xpreamp.xmt3", "xpreamp.xmt4", "xpreamp.xmd2", "xpreamp.xmf2", "tap"]),
    ("nmos", False, True, ["tap", "xlatch.xmln", "xlatch.xm3", "xlatch.xm1", "xlatch.xmt", "xlatch.xm2", "xlatch.xm4",
                           "xlatch.xmlp", "tap"]),
    ("pmos", False, True, ["tap", "xlatch.xm9", "xlatch.xm7", "xlatch.xm5", "xlatch.xm6", "xlatch.xm8", "xlatch.xm10", "tap"]),
    ("pmos", False, True, ["tap", "xtrim.xuh"] + [f"xtrim.xun{bit}" for bit in (4, 3, 2, 1, 0)] + ["tap"]
     + [f"xtrim.xup{bit}" for bit in (0, 1, 2, 3, 4)] + ["dummy.pullup", "tap"]),
    ("nmos", False, True, ["tap", "xtrim.xsh"] + [f"xtrim.xsn{bit}" for bit in (4, 3, 2, 1, 0)] + ["tap"]
     + [f"xtrim.xsp{bit}" for bit in (0, 1, 2, 3, 4)] + ["dummy.switch", "tap"]),
    ("nmos", False, True, ["tap", "xtrim.xch", "xtrim.xcn4", "tap"] + [f"xtrim.xcn{bit}" for bit in (3, 2, 1, 0)] + ["tap"]
     + [f"xtrim.xcp{bit}" for bit in (0, 1, 2, 3)] + ["tap", "xtrim.xcp4", "dummy.cap", "tap"]),
    ("pmos", False, False, ["tap", "xmsp1", "xmsp2", "xmbpp", "xmbnp", "xmhp1", "xmhp2", "xmdp1", "xmdp2", "xmop"]
     + [f"xtrim.xmip{bit}" for bit in range(5)] + ["tap"]),
    ("nmos", True, False, ["tap", "xmsn1", "xmsn2", "xmbpn", "xmbnn", "xmhn1", "xmhn2", "xmdn1", "xmdn2", "xmon"]
     + [f"xtrim.xmin{bit}" for bit in range(5)] + ["tap"]),
]
# interleaved so that each load pair and each bias string shares one centroid
RESISTOR_ORDER = ["xbias.xrs1", "xbias.xrs2", "xbias.xrb1", "xpreamp.xrl1", "xpreamp.xrl3", "xbias.xrb2", "xpreamp.xrt1",
                  "xbias.xrb3", "xpreamp.xrl4", "xpreamp.xrl2", "xbias.xrb4", "xbias.xrs3", "xbias.xrs4"]
RESISTOR_PITCH = 1.4
DEVICE_GAP = 0.8
TRACK_PITCH = 0.55
SPINE_PITCH = 0.6

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25

GRID = 0.005
top = gdstk.Cell("comparator")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def cut(level, x, y):
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# KIT DEVICES
def cell_name(pcell, parameters):
    text = "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    return f"{pcell}_{text}".replace(".", "p")


def mos_parameters(kind, width, length, fingers):
    return kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}


def draw_kit_cells(requests, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.json").write_text(json.dumps(requests, indent=1))
    python = os.environ.get("PYTHON_EXE", "python3")
    script = Path(__file__).with_name("pcells.py")
    subprocess.run([python, str(script), str(folder / "devices.json"), str(folder / "devices.gds")], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(folder / "devices.gds")).cells}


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
                pcell = "ptap1" if kind == "nmos" else "ntap1"
                parameters = {"w": "0.78u", "l": "0.78u"} if kind == "nmos" else {"w": "1u", "l": "1u"}
                placed.append(("tap", pcell, parameters, None))
                continue
            device_kind, width, length, fingers, drain, gate, source = MOS[entry]
            count = units(entry, rows)
            frame = mos_frame(width / count, length, fingers // count, drain, gate, source)
            pcell, parameters = mos_parameters(device_kind, width / count, length, fingers // count)
            placed.append((entry, pcell, parameters, frame))
        yield kind, flipped, mirrored, placed


def apart(net):
    """Track order in a channel: the two nets of a pair go to opposite ends in mirrored order,
    with vss and vdd next to them, so they never run side by side or beside a switching net."""
    for index, (first, second) in enumerate(PAIRS):
        if net == first:
            return 0, index, net
        if net == second:
            return 4, -index, net
    return {"vss": 1, "vdd": 3}.get(net, 2), 0, net


def tap_centre(cell):
    """Centre of a tie's Metal1, in its own frame."""
    (x0, y0), (x1, y1) = gdstk.Polygon([p for polygon in cell.get_polygons(layer=8, datatype=0)
                                        for p in polygon.points]).bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    rows = list(row_devices(ROWS))

    # KIT CELLS
    requests = {}
    for _, _, _, placed in rows:
        for _, pcell, parameters, _ in placed:
            requests[cell_name(pcell, parameters)] = (pcell, parameters)
    for width, length, _, _ in RPPD.values():
        parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}
        requests[cell_name("rppd", parameters)] = ("rppd", parameters)
    for width, length, _ in CMIM.values():
        parameters = {"w": f"{width:g}u", "l": f"{length:g}u"}
        requests[cell_name("cmim", parameters)] = ("cmim", parameters)
    cells = draw_kit_cells(requests, output)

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
    resistors_width = RESISTOR_PITCH * len(RESISTOR_ORDER)
    rows_left = resistors_width + 2.0
    rows_width = max(widths)
    axis = rows_left + rows_width / 2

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

    for position, name in enumerate(RESISTOR_ORDER):
        width, _, lower, upper = RPPD[name]
        x = position * RESISTOR_PITCH + width / 2
        risers[0].append((lower, x, False))
        risers[len(rows)].append((upper, x, True))

    # TRACKS
    # Nets reached from both sides share a track in the middle of the channel, ordered so
    # that a riser from below never passes one from above at the same place.
    tracks = {}
    for channel, items in risers.items():
        below = {net for net, _, up in items if up}
        above = {net for net, _, up in items if not up}
        shared = sorted(below & above)
        while True:
            after = {net: set() for net in shared}
            for net, x, up in items:
                if not up or net not in after:
                    continue
                for other, x2, up2 in items:
                    if not up2 and other != net and other in after and abs(x - x2) < 0.45:
                        after[net].add(other)
            order, cycle = [], None
            while len(order) < len(shared):
                left = [n for n in shared if n not in order]
                ready = [n for n in left if not any(n in after[m] for m in left)]
                if not ready:
                    cycle = max(left, key=lambda n: len(after[n]))
                    break
                order.append(ready[0])
            if cycle is None:
                break
            shared.remove(cycle)
        lower = sorted(below - set(shared), key=apart)
        upper = sorted(above - set(shared), key=apart)
        tracks[channel] = [(net, "below") for net in lower] + [(net, "both") for net in order] \
            + [(net, "above") for net in upper]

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

    channel_bottom, channel_top, row_y = {}, {}, {}
    y = 0.0
    for index in range(len(rows)):
        channel_bottom[index] = y
        channel_top[index] = y + 0.9 + (max(len(tracks[index]), 1) - 1) * TRACK_PITCH
        low, high = row_extent(laid[index])
        row_y[index] = channel_top[index] + 0.35 - low
        y = row_y[index] + high + 0.35

    # The resistors stand on the first channel and reach the last one.
    resistor_y = channel_top[0] + 0.8
    longest = max(length for _, length, _, _ in RPPD.values())
    channel_bottom[len(rows)] = max(y, resistor_y + longest + 0.93)

    def track_y(channel, net, side):
        for i, (name, where) in enumerate(tracks[channel]):
            if name == net and where in ("both", side):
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
    for position, name in enumerate(RESISTOR_ORDER):
        width, length, lower, upper = RPPD[name]
        x = position * RESISTOR_PITCH
        parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}
        top.add(gdstk.Reference(cells[cell_name("rppd", parameters)], (x, resistor_y)))
        riser(lower, x + width / 2, resistor_y - 0.28, 0, False)
        riser(upper, x + width / 2, resistor_y + length + 0.28, len(rows), True)

    # SPINES
    # Metal4 is free over the whole block, so a net on more than one track, or a port,
    # gets a vertical spine near the middle of its risers. vss has one more under each capacitor.
    by_net = {}
    for (channel, y_track, net), xs in ends.items():
        by_net.setdefault(net, []).append((channel, y_track, xs))
    needs = sorted(net for net, found in by_net.items() if len(found) > 1 or net in PORTS)
    # Slots lie symmetric about the axis, so each pair can take mirrored spines.
    reach = int(rows_width / 2 / SPINE_PITCH)
    slots = [axis + k * SPINE_PITCH for k in range(-reach, reach + 1)]
    spines = {}

    partner = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}

    def taken(slot, besides=None):
        """A spine of any net but besides already sits at the slot."""
        return any(abs(slot - t) < 0.3 for net, xs in spines.items() if net != besides for t in xs)

    def nearest(x, net=None):
        """Free slot nearest x, at least 2.4 um from the spine of the net's partner."""
        away = spines.get(partner.get(net), [])
        free = [s for s in slots if not taken(s) and all(abs(s - t) > 2.4 for t in away)]
        return min(free, key=lambda s: abs(s - x))

    def shield(slot):
        """vss spines on both sides of a pair's spine, so that no signal runs beside it."""
        for side in (slot - SPINE_PITCH, slot + SPINE_PITCH):
            if slots[0] - 0.01 < side < slots[-1] + 0.01 and not taken(side):
                spines["vss"].append(side)

    def quiet(slot):
        """A slot whose neighbours are free or vss."""
        sides = [slot - SPINE_PITCH, slot, slot + SPINE_PITCH]
        return not any(taken(side, besides="vss") for side in sides) and not taken(slot)

    # The two capacitors sit left and right of the input pair, each island on the far side,
    # so the two preamp outputs never run side by side.
    (left, left_net), (right, right_net) = [(name, CMIM[name][2]) for name in sorted(CMIM)]
    spines[left_net] = [slots[1]]
    spines[right_net] = [slots[-2]]
    cap_places = {left: (slots[1] + 1.2, spines[left_net][0]), right: (slots[-2] - 9.4, spines[right_net][0])}
    spines["vss"] = [nearest(x + CMIM[name][0] / 2) for name, (x, _) in sorted(cap_places.items())]
    shield(slots[1])
    shield(slots[-2])

    # PAIR SPINES
    # The two nets of a pair get spines mirrored about the axis, each between vss shields,
    # so that both see the same wiring load and neither couples to the clock or a trim line.
    def middle_of(net):
        xs = [x for _, _, found in by_net[net] for x in found]
        return sum(xs) / len(xs)

    for first, second in PAIRS:
        if first in spines or second in spines or not {first, second} & set(needs):
            continue
        x_first, x_second = middle_of(first), middle_of(second)
        choices = [s for s in slots if abs(s - axis) > 1.2 and quiet(s) and quiet(2 * axis - s)]
        slot = min(choices, key=lambda s: abs(s - x_first) + abs(2 * axis - s - x_second))
        spines[first], spines[second] = [slot], [2 * axis - slot]
        shield(slot)
        shield(2 * axis - slot)

    for net in sorted(needs, key=lambda n: -sum(len(xs) for _, _, xs in by_net[n])):
        if net in partner and net in spines:
            continue
        spines.setdefault(net, []).append(nearest(middle_of(net), net))

    spine_low, spine_high = {}, {}
    for net, xs in spines.items():
        ys = [y_track for _, y_track, _ in by_net[net]]
        for x in xs:
            for y_track in ys:
                cut(3, x, y_track)
        spine_low[net], spine_high[net] = min(ys), max(ys)

    for (channel, y_track, net), xs in ends.items():
        span = xs + spines.get(net, [])
        middle, half = (min(span) + max(span)) / 2, max((max(span) - min(span)) / 2 + 0.15, 0.4)
        rect(METAL[3], middle - half, y_track - 0.11, middle + half, y_track + 0.11)

    # PREAMP OUTPUT CAPACITORS
    # Each top plate goes on TopMetal1 to a Metal5 island on its own spine; the bottom plate sits on a vss spine.
    for name, (cx, xi) in sorted(cap_places.items()):
        width, length, net = CMIM[name]
        cy = channel_bottom[0] + 0.6
        top.add(gdstk.Reference(cells[cell_name("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})], (cx, cy)))
        middle = cy + length / 2
        rect(TOPMETAL1, cx + width / 2, middle - 0.82, xi + (0.63 if xi > cx else -0.63), middle + 0.82)
        rect(TOPVIA1, xi - 0.21, middle - 0.21, xi + 0.21, middle + 0.21)
        rect(METAL[5], xi - 0.31, middle - 0.31, xi + 0.31, middle + 0.31)
        cut(4, xi, middle)
        spine_low[net], spine_high[net] = min(spine_low[net], middle), max(spine_high[net], middle)
        ground = min(spines["vss"], key=lambda x: abs(x - cx - width / 2))
        for k in range(5):
            cut(4, ground, cy + 1.5 + k * 1.3)
        spine_low["vss"] = min(spine_low["vss"], cy + 1.5)

    for net, xs in spines.items():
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

    library = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output / "comparator.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"comparator: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {sum(map(len, spines.values()))} spines")


if __name__ == "__main__":
    main()
