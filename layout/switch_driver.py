import sys
from pathlib import Path

import gdstk

from kit import CONT, METAL, NWELL, PIN, POLY, PSD, TIES, VIA, cell_name, draw_kit_cells, mos, rectangle, write

# DEVICE TABLE
# Sizes in um as in spice/switch_driver.sp: kind, width, length, gate, drain.
# Stage 1 (in to outb) is the left column, stage 2 (outb to out) the right one.
MOS = {
    "xmn1": ("nmos", 1.0, 0.13, "in", "outb"),
    "xmp1": ("pmos", 2.0, 0.13, "in", "outb"),
    "xmn2": ("nmos", 1.0, 0.13, "outb", "out"),
    "xmp2": ("pmos", 2.0, 0.13, "outb", "out"),
}
COLUMNS = [("xmn1", "xmp1"), ("xmn2", "xmp2")]

# FLOORPLAN
# The kit's MOS cell has its active from (0, 0) to (0.81, w), the source strip of Metal1
# at 0.07 to 0.23 um, the drain strip at 0.58 to 0.74 um and the gate at 0.34 to 0.47 um.
RAIL = 0.6
NMOS_Y = 1.25
GAP = 0.9
COLUMN_X = [0.8, 2.0]
WIDTH = 3.6
PIN_LENGTH = 0.8

METAL1, METAL2, VIA1 = METAL[1], METAL[2], VIA[1]
top = gdstk.Cell("switch_driver")


def rect(layer, x0, y0, x1, y1):
    rectangle(top, layer, x0, y0, x1, y1)


def via(x, y):
    """Via1 with a Metal1 pad wide enough for it on a 0.16 um strip."""
    rect(METAL1, x - 0.17, y - 0.145, x + 0.17, y + 0.145)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(net, layer, x0, y0, x1, y1):
    rect((layer[0], PIN), x0, y0, x1, y1)
    top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=PIN))


# KIT DEVICES
def mos_request(name):
    return mos(*MOS[name][:3])


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

    # KIT CELLS
    requests = {}
    for name in MOS:
        pcell, parameters = mos_request(name)
        requests[cell_name(pcell, parameters)] = (pcell, parameters)
    ptap, ntap = TIES["nmos"], TIES["pmos"]
    for pcell, parameters in (ptap, ntap):
        requests[cell_name(pcell, parameters)] = (pcell, parameters)
    cells = draw_kit_cells(requests, output, "switch_driver_devices")

    # HEIGHTS
    nmos_width, pmos_width = MOS["xmn1"][1], MOS["xmp1"][1]
    pmos_y = NMOS_Y + nmos_width + GAP
    gate_y = NMOS_Y + nmos_width + GAP / 2
    # The well tie keeps 0.05 um clear of the PMOS cell's pSD, which ends 0.3 um above its active.
    ntap_y = pmos_y + pmos_width + 0.35
    # Its nBuLay reaches the top edge, so that a mirrored row above merges with it (NBL.b).
    height = ntap_y + 1.0 + 0.24

    # RAILS
    rect(METAL1, 0.0, 0.0, WIDTH, RAIL)
    rect(METAL1, 0.0, height - RAIL, WIDTH, height)
    pin("vss", METAL1, 0.2, 0.1, WIDTH - 0.2, RAIL - 0.1)
    pin("vdd", METAL1, 0.2, height - RAIL + 0.1, WIDTH - 0.2, height - 0.1)

    # WELL AND TIES
    # The well runs edge to edge, so that the wells of neighbours merge.
    rect(NWELL, 0.0, pmos_y - 0.31, WIDTH, height)
    # The kit cells' pSD stops 0.18 um beside each PMOS, which leaves a notch between the two.
    rect(PSD, COLUMN_X[0] - 0.18, pmos_y - 0.3, COLUMN_X[-1] + 0.99, pmos_y + pmos_width + 0.3)
    x = COLUMN_X[0]
    # For a mirrored row below, the substrate tie keeps half the active space from the
    # bottom edge, and its pSD reaches the edge to merge with the neighbour's (pSD.b).
    top.add(gdstk.Reference(cells[cell_name(*ptap)], (x, 0.105)))
    rect(PSD, x - 0.03, 0.0, x + 0.81, 0.105)
    top.add(gdstk.Reference(cells[cell_name(*ntap)], (x, ntap_y)))

    # STAGES
    for column, (nmos, pmos) in zip(COLUMN_X, COLUMNS):
        top.add(gdstk.Reference(cells[cell_name(*mos_request(nmos))], (column, NMOS_Y)))
        top.add(gdstk.Reference(cells[cell_name(*mos_request(pmos))], (column, pmos_y)))
        # sources to the rails
        rect(METAL1, column + 0.07, RAIL - 0.05, column + 0.23, NMOS_Y + 0.1)
        rect(METAL1, column + 0.07, pmos_y + pmos_width - 0.1, column + 0.23, height - RAIL + 0.05)
        # drains joined across the gap
        rect(METAL1, column + 0.58, NMOS_Y, column + 0.74, pmos_y + pmos_width)
        # gates joined across the gap, with a contact left of the drain strip
        rect(POLY, column + 0.34, NMOS_Y + nmos_width, column + 0.47, pmos_y)
        rect(POLY, column + 0.12, gate_y - 0.15, column + 0.47, gate_y + 0.15)
        rect(CONT, column + 0.19, gate_y - 0.08, column + 0.35, gate_y + 0.08)
        rect(METAL1, column + 0.19, gate_y - 0.13, column + 0.35, gate_y + 0.13)

    # IN
    left, right = COLUMN_X
    rect(METAL1, 0.25, gate_y - 0.13, left + 0.35, gate_y + 0.13)
    rect(VIA1, 0.30, gate_y - 0.095, 0.49, gate_y + 0.095)
    rect(METAL2, 0.285, gate_y - PIN_LENGTH / 2, 0.505, gate_y + PIN_LENGTH / 2)
    pin("in", METAL2, 0.285, gate_y - PIN_LENGTH / 2, 0.505, gate_y + PIN_LENGTH / 2)

    # OUTB
    # The first drain meets the second gate in the gap, and reaches the right side on Metal2 over the PMOS.
    rect(METAL1, left + 0.58, gate_y - 0.13, right + 0.35, gate_y + 0.13)
    outb_y = pmos_y + pmos_width / 2
    via(left + 0.66, outb_y)
    rect(METAL2, left + 0.515, outb_y - 0.11, WIDTH - 0.2, outb_y + 0.11)
    pin("outb", METAL2, WIDTH - 0.2 - PIN_LENGTH, outb_y - 0.11, WIDTH - 0.2, outb_y + 0.11)

    # OUT
    out_y = NMOS_Y + nmos_width / 2
    via(right + 0.66, out_y)
    rect(METAL2, right + 0.515, out_y - 0.11, WIDTH - 0.2, out_y + 0.11)
    pin("out", METAL2, WIDTH - 0.2 - PIN_LENGTH, out_y - 0.11, WIDTH - 0.2, out_y + 0.11)

    width, height = write(top, output)
    print(f"switch_driver: {width:.2f} um by {height:.2f} um")


if __name__ == "__main__":
    main()
