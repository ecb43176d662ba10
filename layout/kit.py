import json
import os
import subprocess
from pathlib import Path

import gdstk

# LAYERS
PSD, POLY, CONT, NWELL = (14, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


# KIT DEVICES
# The kit's NWell tie needs a width of 1 um (NBL.a).
TIES = {"nmos": ("ptap1", {"w": "0.78u", "l": "0.78u"}), "pmos": ("ntap1", {"w": "1u", "l": "1u"})}


def mos(kind, width, length, fingers=1):
    """PCell request of a MOS of total width and length in um."""
    return kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}


def cell_name(pcell, parameters):
    text = "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    return f"{pcell}_{text}".replace(".", "p")


def draw_kit_cells(requests, folder, stem):
    """Draws every requested PCell in one $PYTHON_EXE process, into folder/stem.gds."""
    folder.mkdir(parents=True, exist_ok=True)
    table, gds = folder / f"{stem}.json", folder / f"{stem}.gds"
    table.write_text(json.dumps(requests, indent=1))
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(table), str(gds)], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


# OUTPUT
def write(cell, folder):
    """Writes folder/NAME.gds with the cell and its kit cells, and gives its width and height in um."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(folder / f"{cell.name}.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0
