import math
import resource
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_LIMIT = 20.0

# WIDE-LINE SPACING
# layer, width above which a line is wide, run above which the space applies, space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}", (layer, 0), width, run, space)
    for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance (um) from N+ active outside NWell to a P+ substrate tie."""
    activ, implant, well = (flat(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - implant - well
    ties = (activ & implant) - well
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # Grow the ties by a disc until they cover every N+ shape; the 64-gon lies inside
    # the disc, so the figure errs high by at most 0.12%.
    def covered(distance):
        radius = distance / layout.dbu
        disc = db.Polygon([db.Point(radius * math.cos(2 * math.pi * k / 64), radius * math.sin(2 * math.pi * k / 64))
                           for k in range(64)])
        return (nplus - ties.minkowski_sum(disc)).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, 2 * high
        if high > 1e4:
            return math.inf
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def wide_space_violations(layout, cell):
    """Spaces below the wide-line rules, as (rule, place) pairs."""
    found = []
    dbu = layout.dbu
    for name, layer, width, run, space in WIDE_RULES:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        sides = wide.edges()
        longest = int(round(run / dbu))
        pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None, longest + 1, None)
        for pair in pairs.each():
            # The run counts only where the facing edge belongs to the wide part of its line.
            beside = max((db.Edges([edge]) & sides).length() for edge in (pair.first, pair.second))
            if beside > longest:
                box = pair.bbox()
                found.append((f"{name} {space:g} um beside lines over {width:g} um",
                              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"))
    return found


def subcircuit(netlist):
    """Name of the first subcircuit in an extracted netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            return words[1]
    sys.exit(f"{netlist} defines no subcircuit")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: rules.py LAYOUT.gds [EXTRACTED.spice]")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"unreadable layout {path}: {error}")

    # CELL
    # Given the netlist that the benches simulate, we measure the cell that it was extracted from.
    if len(sys.argv) == 3:
        name = subcircuit(sys.argv[2])
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path} has no single top cell")
        cell = tops[0]
    if cell.bbox().empty():
        sys.exit(f"cell {cell.name} in {path} is empty")

    # LATCH-UP TIES
    distance = tie_distance(layout, cell)
    if math.isinf(distance):
        sys.exit("N+ active with no substrate tie within reach")
    print(f"tie_distance_um = {distance:.3f}")
    if distance > TIE_LIMIT:
        print(f"flag: N+ active lies {distance:.2f} um from a substrate tie")

    # WIDE LINES
    violations = wide_space_violations(layout, cell)
    for rule, place in violations:
        print(f"flag: {rule} at {place}")
    print(f"wide_space_violations = {len(violations)}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
