import sys
from pathlib import Path

import gdstk

from kit import (CONT, METAL, NWELL, PIN, POLY, TIES, TOPMETAL1, TOPVIA1, VIA, cell_name, draw_kit_cells, mos,
                 rectangle, write)

# DEVICE TABLE
# Sizes in um and nets as in spice/cap_dac.sp: kind, width, length, drain, gate, source.
MOS = {
    "xnr1": ("nmos", 0.15, 0.5, "top", "reset", "middle"),
    "xnr2": ("nmos", 1.0, 0.5, "middle", "reset", "vcm"),
    "xnh": ("nmos", 0.3, 0.5, "middle", "resetb", "vcm"),
    "xpr1": ("pmos", 0.15, 3.0, "top", "resetb", "middle"),
    "xpr2": ("pmos", 2.0, 0.3, "middle", "resetb", "vcm"),
    "xph": ("pmos", 0.3, 0.3, "middle", "reset", "vcm"),
}
SAMPLE_WIDTHS = [8.0, 4.0, 2.0, 2.0]
for group, width in enumerate(SAMPLE_WIDTHS):
    bottom = f"bottom{group}"
    MOS[f"xns{group}"] = ("nmos", width, 0.5, "vin", "sample", bottom)
    MOS[f"xps{group}"] = ("pmos", width, 0.3, "vin", "sampleb", bottom)
    MOS[f"xne{group}"] = ("nmos", 4.0, 0.5, "even", f"ge{group}", bottom)
    MOS[f"xpe{group}"] = ("pmos", 6.0, 0.3, "even", f"geb{group}", bottom)
    MOS[f"xno{group}"] = ("nmos", 4.0, 0.5, "odd", f"go{group}", bottom)
    MOS[f"xpo{group}"] = ("pmos", 6.0, 0.3, "odd", f"gob{group}", bottom)

PORTS = ["vin", "even", "odd", "vcm", "top", "sample", "sampleb", "reset", "resetb"] \
    + [f"{kind}{group}" for group in range(4) for kind in ("ge", "geb", "go", "gob")] + ["vdd", "vss"]

# SWITCH ROWS
# From the array down. The reset switch sits at the left end, next to the top plate's spine.
# Each group's three switches stand together, so that its plate's tracks stay short.
def row(kind):
    letter = kind[0]
    entries = ["tap", f"x{letter}r1", f"x{letter}r2", f"x{letter}h", "tap"]
    for group in range(4):
        entries += [f"x{letter}s{group}", f"x{letter}e{group}", f"x{letter}o{group}", "tap"]
    return kind, entries


ROWS = [row("nmos"), row("pmos")]

# ARRAY
# Core rows from the bottom. Groups 0 and 1 have their centroids on the array's centre, and
# the two single units stand mirrored about it.
PATTERN = [[3, 0, 1, 0], [0, 1, 0, 2]]
UNIT = 7.0
PLATE = 0.6        # Metal5 of the kit's cell beyond the MIM
CLEARANCE = 1.5    # bottom plate to the vss Metal5 around it; wider than GAP, so neighbouring plates face each other
GAP = 2.1          # between the plates of neighbouring units
CHANNEL = 4.0      # between the core rows, under the top-plate trunk
BORDER = 2.0       # vss Metal5 beyond the outer plates
TRUNK = 2.0        # TopMetal1 width of the top-plate trunk and its stubs

# Tracks and spines are spaced wider than the rules ask, to keep the coupling of the long
# bus and plate lines to their neighbours low: every fF there slows the DAC's settling.
DEVICE_GAP = 0.8
TRACK_PITCH = 0.9
SPINE_PITCH = 1.2
COLLECTOR_PITCH = 1.2
QUIET = ("even", "odd", "vin")   # lines kept apart from their neighbours
LINE = 0.3         # Metal4 width of a plate's line, narrow because it runs under vss Metal5

top = gdstk.Cell("cap_dac")


def rect(layer, x0, y0, x1, y1):
    rectangle(top, layer, x0, y0, x1, y1)


def cut(level, x, y):
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def topvia(x, y):
    rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# KIT DEVICES
def request(entry, kind):
    if entry == "tap":
        return TIES[kind]
    return mos(*MOS[entry][:3])


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


# MOS WIRING
# Read from the kit's cell: the two contact strips on Metal1, the gate and the active's height.
# The gate goes up through a poly bar, the source down through a Metal1 bar. The drain goes up
# from a pad in the middle of its strip, or down on devices under 0.6 um, where that pad would
# crowd the gate bar (the 0.15 um ones are the kit's dog-bones).
def mos_frame(cell, drain, gate, source):
    strips = sorted({round((x0 + x1) / 2, 3) for (x0, _), (x1, _) in boxes(cell, METAL[1])})
    (gx0, _), (gx1, gy1) = boxes(cell, POLY)[0]
    height = max(y1 for (_, _), (_, y1) in boxes(cell, (1, 0)))
    left, right = strips
    shapes, terminals = [], []

    # GATE BAR
    middle = (gx0 + gx1) / 2
    shapes.append((POLY, gx0, min(gy1, height + 0.16) - 0.02, gx1, height + 0.46))
    shapes.append((CONT, middle - 0.08, height + 0.23, middle + 0.08, height + 0.39))
    shapes.append((METAL[1], 0.0, height + 0.18, max(middle + 0.13, 0.40), height + 0.44))
    terminals.append((gate, left, height + 0.31, 1))

    # SOURCE BAR
    shapes.append((METAL[1], left - 0.08, -0.18, left + 0.08, 0.1))
    shapes.append((METAL[1], 0.0, -0.44, 0.40, -0.18))
    terminals.append((source, left, -0.31, -1))

    # DRAIN
    if height >= 0.6:
        shapes.append((METAL[1], right - 0.17, height / 2 - 0.145, right + 0.17, height / 2 + 0.145))
        shapes.append((VIA[1], right - 0.095, height / 2 - 0.095, right + 0.095, height / 2 + 0.095))
        shapes.append((METAL[2], right - 0.15, height / 2 - 0.11, right + 0.15, height / 2 + 0.11))
        terminals.append((drain, right, height / 2, 1))
    else:
        shapes.append((METAL[1], right - 0.15, -0.5, right + 0.15, 0.1))
        terminals.append((drain, right, -0.31, -1))
    return right + 0.15, height, shapes, terminals


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

    # KIT CELLS
    requests = {}
    for kind, entries in ROWS:
        for entry in entries:
            pcell, parameters = request(entry, kind)
            requests[cell_name(pcell, parameters)] = (pcell, parameters)
    unit_parameters = {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}
    unit_name = cell_name("cmim", unit_parameters)
    requests[unit_name] = ("cmim", unit_parameters)
    cells = draw_kit_cells(requests, output, "cap_dac_devices")

    # ARRAY PLACES
    # Grid of 6 by 4 units, the core 4 by 2 in the middle, dummies around it.
    pitch = UNIT + 2 * PLATE + GAP
    xs = [column * pitch for column in range(6)]
    ys = [0.0, pitch]
    ys += [ys[1] + UNIT + 2 * PLATE + CHANNEL]
    ys += [ys[2] + pitch]
    trunk_y = ys[1] + UNIT + PLATE + CHANNEL / 2
    left = xs[0] - PLATE - BORDER
    right = xs[5] + UNIT + PLATE + BORDER
    bottom = ys[0] - PLATE - BORDER
    ceiling = ys[3] + UNIT + PLATE + BORDER

    core = {}
    for r in (1, 2):
        for c in range(1, 5):
            core[(r, c)] = PATTERN[r - 1][c - 1]

    # CAPACITORS
    ground = gdstk.rectangle((left, bottom), (right, ceiling))
    holes = []
    for r in range(4):
        for c in range(6):
            top.add(gdstk.Reference(cells[unit_name], (xs[c], ys[r])))
            if (r, c) in core:
                holes.append(gdstk.rectangle((xs[c] - PLATE - CLEARANCE, ys[r] - PLATE - CLEARANCE),
                                             (xs[c] + UNIT + PLATE + CLEARANCE, ys[r] + UNIT + PLATE + CLEARANCE)))
    for polygon in gdstk.boolean(ground, holes, "not", layer=METAL[5][0], datatype=METAL[5][1]):
        top.add(polygon)
    # The channel under the trunk keeps vss Metal5 up to the wide-line space from the plates.
    rect(METAL[5], left, trunk_y - CHANNEL / 2 + 0.65, right, trunk_y + CHANNEL / 2 - 0.65)

    # DUMMY TOP PLATES
    # Each dummy's TopMetal1 reaches out over the border to a TopVia1 on the vss Metal5.
    for r in range(4):
        for c in range(6):
            if (r, c) in core:
                continue
            cx, cy = xs[c] + UNIT / 2, ys[r] + UNIT / 2
            if c in (0, 5):
                sign = -1 if c == 0 else 1
                edge = xs[c] if c == 0 else xs[c] + UNIT
                via = edge + sign * 1.6
                rect(TOPMETAL1, edge - sign * 0.45, cy - TRUNK / 2, via + sign * 0.63, cy + TRUNK / 2)
                topvia(via, cy)
            else:
                sign = -1 if r == 0 else 1
                edge = ys[r] if r == 0 else ys[r] + UNIT
                via = edge + sign * 1.6
                rect(TOPMETAL1, cx - TRUNK / 2, edge - sign * 0.45, cx + TRUNK / 2, via + sign * 0.63)
                topvia(cx, via)

    # TOP-PLATE TRUNK
    # TopMetal1 along the channel between the core rows, over vss Metal5 all the way, with a stub
    # of the same size from every core unit, so each unit sees the same top-plate wiring.
    top_spine = left - CLEARANCE - 0.6
    rect(TOPMETAL1, top_spine - 0.7, trunk_y - TRUNK / 2, xs[5] + UNIT, trunk_y + TRUNK / 2)
    for (r, c) in core:
        cx = xs[c] + UNIT / 2
        if r == 1:
            rect(TOPMETAL1, cx - TRUNK / 2, ys[r] + UNIT - 0.45, cx + TRUNK / 2, trunk_y)
        else:
            rect(TOPMETAL1, cx - TRUNK / 2, trunk_y, cx + TRUNK / 2, ys[r] + 0.45)
    rect(METAL[5], top_spine - 0.5, trunk_y - 1.5, top_spine + 0.5, trunk_y + 0.5)
    topvia(top_spine, trunk_y)
    cut(4, top_spine, trunk_y - 1.0)

    # BOTTOM-PLATE LINES
    # Metal4 down from each plate's lower edge to a collector on Metal3 below the array, under
    # vss Metal5, other plates and the dummies. A line from the upper row crosses the channel
    # 2.5 um off the unit's middle, clear of the stubs, and under the trunk's shield.
    tracks = {}   # (y, net) -> x of the lines that meet it
    lines = []
    for (r, c), group in core.items():
        x = xs[c] + UNIT / 2 + (2.5 if r == 2 else -2.5)
        net = f"bottom{group}"
        via_y = ys[r] - PLATE / 2
        track_y = bottom - 1.0 - group * COLLECTOR_PITCH
        rect(METAL[4], x - LINE / 2, track_y - 0.2, x + LINE / 2, via_y + 0.2)
        cut(4, x, via_y)
        cut(3, x, track_y)
        tracks.setdefault((track_y, net), []).append(x)
        lines.append(x)
    collector_low = bottom - 1.0 - 3 * COLLECTOR_PITCH - 0.15

    # SWITCH ROWS
    rows = []
    for kind, entries in ROWS:
        placed = []
        for entry in entries:
            pcell, parameters = request(entry, kind)
            cell = cells[cell_name(pcell, parameters)]
            if entry == "tap":
                net = "vss" if kind == "nmos" else "vdd"
                (x0, y0), (x1, y1) = cell.bounding_box()
                (mx0, my0), (mx1, my1) = boxes(cell, METAL[1])[0]
                centre = ((mx0 + mx1) / 2, (my0 + my1) / 2)
                placed.append({"cell": cell, "extent": x1 - x0, "offset": -x0, "height": y1,
                               "terminals": [(net, centre[0], centre[1], -1)], "shapes": []})
            else:
                device_kind, width, length, drain, gate, source = MOS[entry]
                extent, height, shapes, terminals = mos_frame(cell, drain, gate, source)
                placed.append({"cell": cell, "extent": extent, "offset": 0.0, "height": height + 0.46,
                               "terminals": terminals, "shapes": shapes})
        rows.append((kind, placed))

    # CHANNELS
    # Each row has a channel above for gates and drains and one below for sources and ties.
    # The top plate, where it comes down, takes the far track between two vss tracks.
    # The buses and the input line have an empty lane on each side (None).
    def channel_order(nets):
        plain = []
        for net in sorted(nets - {"top", "vss"}):
            if net in QUIET:
                plain += [None, net] if plain and plain[-1] is not None else [net]
                plain.append(None)
            else:
                plain.append(net)
        if "vss" in nets or "top" in nets:
            plain.append("vss")
        if "top" in nets:
            plain += ["top", "vss"]
        return plain

    y = collector_low - 1.0
    laid = []
    for kind, placed in rows:
        up = {net for item in placed for net, _, _, d in item["terminals"] if d > 0}
        down = {net for item in placed for net, _, _, d in item["terminals"] if d < 0}
        order_up, order_down = channel_order(up), channel_order(down)
        height = max(item["height"] for item in placed)
        row_top = y - 0.45 - len(order_up) * TRACK_PITCH - 0.35
        base = row_top - height
        y_up = {i: row_top + 0.35 + 0.45 + i * TRACK_PITCH for i in range(len(order_up))}
        y_down = {i: base - 0.5 - 0.35 - 0.45 - i * TRACK_PITCH for i in range(len(order_down))}
        laid.append((kind, placed, base, order_up, y_up, order_down, y_down))
        y = y_down[len(order_down) - 1] - 0.45 - 1.5

    # DEVICES
    x_start = left
    rows_right = x_start
    ends = {}
    for kind, placed, base, order_up, y_up, order_down, y_down in laid:
        x = x_start
        for item in placed:
            top.add(gdstk.Reference(item["cell"], (x + item["offset"], base)))
            for layer, x0, y0, x1, y1 in item["shapes"]:
                rect(layer, x + x0, base + y0, x + x1, base + y1)
            for net, tx, ty, direction in item["terminals"]:
                order, levels = (order_up, y_up) if direction > 0 else (order_down, y_down)
                track = levels[order.index(net)]
                px, py = x + item["offset"] + tx, base + ty
                rect(METAL[2], px - 0.11, min(py, track) - 0.15, px + 0.11, max(py, track) + 0.15)
                cut(1, px, py)
                cut(2, px, track)
                ends.setdefault((track, net), []).append(px)
            x += item["extent"] + DEVICE_GAP
        row_end = x - DEVICE_GAP
        rows_right = max(rows_right, row_end)

        # WELL
        if kind == "pmos":
            height = max(item["height"] for item in placed)
            # The well reaches 1 um past the end ties, so that the buried layer that the deck
            # derives from it covers them and leaves no notch at their corners (NBL.a).
            rect(NWELL, x_start - 1.31, base - 0.31, row_end + 1.31, base + height - 0.46 + 0.31)

        # SHIELD TRACKS
        for order, levels in ((order_up, y_up), (order_down, y_down)):
            for i, net in enumerate(order):
                if net == "vss" and (levels[i], net) not in ends:
                    ends[(levels[i], net)] = []
    for key, found in tracks.items():
        ends.setdefault(key, []).extend(found)

    # SPINES
    # Metal4 is free over the switch rows, so each net's spine stands on the free slot nearest
    # the middle of its risers. Spines that reach the collectors or the array keep clear of
    # the plate lines, and the buses and the input line keep a slot free on each side.
    # The top plate's spine stands alone on the left.
    slots = [left + 0.6 + k * SPINE_PITCH for k in range(int((max(right, rows_right) - left) / SPINE_PITCH))]
    spines = {"top": top_spine}
    taken = []

    def middle_of(net):
        found = [x for (track, name), xs_found in ends.items() if name == net and track < collector_low
                 for x in xs_found]
        return sum(found) / len(found) if found else (left + right) / 2

    nets = sorted({net for _, net in ends} - {"top"},
                  key=lambda net: (net != "vss", not net.startswith("bottom"), net not in QUIET, net))
    for net in nets:
        reach_up = net == "vss" or net.startswith("bottom")
        room = 2 * SPINE_PITCH if net in QUIET else SPINE_PITCH
        free = [x for x in slots
                if all(abs(x - t) > room - 0.01 for t, _ in taken)
                and all(abs(x - t) > 2 * SPINE_PITCH - 0.01 for t, quiet in taken if quiet)
                and not (reach_up and any(abs(x - line) < 1.0 for line in lines))]
        spines[net] = min(free, key=lambda x: abs(x - middle_of(net)))
        taken.append((spines[net], net in QUIET))
    low, high = {}, {}
    for (track, net), found in ends.items():
        x = spines[net]
        span = found + [x]
        if net == "vss":
            span += [top_spine - 0.6]
        a, b = min(span), max(span)
        if b - a < 0.8:
            b = a + 0.8
        collector = net.startswith("bottom") and track > collector_low - 0.5
        width, reach = (0.15, 0.3) if collector else (0.11, 0.15)
        rect(METAL[3], a - reach, track - width, b + reach, track + width)
        cut(3, x, track)
        low[net], high[net] = min(low.get(net, track), track), max(high.get(net, track), track)

    # vss up to the array's Metal5, the top plate up to its pad
    tab_y = bottom + 1.0
    cut(4, spines["vss"], tab_y)
    high["vss"] = max(high["vss"], tab_y)
    high["top"] = trunk_y - 1.0

    for net, x in spines.items():
        if high[net] - low[net] < 1.0:
            high[net] = low[net] + 1.0
        rect(METAL[4], x - 0.11, low[net] - 0.15, x + 0.11, high[net] + 0.15)

    # LABELS
    for net in PORTS:
        x, middle = spines[net], (low[net] + high[net]) / 2
        rect((METAL[4][0], PIN), x - 0.11, middle - 0.3, x + 0.11, middle + 0.3)
        top.add(gdstk.Label(net, (x, middle), layer=METAL[4][0], texttype=PIN))

    width, height = write(top, output)
    print(f"cap_dac: {width:.2f} um by {height:.2f} um")


if __name__ == "__main__":
    main()
