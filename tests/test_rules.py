import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
ACTIV, PSD, METAL1, METAL2 = (1, 0), (14, 0), (8, 0), (10, 0)


def write(path, shapes):
    cell = gdstk.Cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def measure(path, *netlist):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the rules script can't run")
    result = subprocess.run([python, str(RULES), str(path), *map(str, netlist)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


# TIE DISTANCE
def test_tie_at_25_um_flags(tmp_path):
    code, figures, output = measure(write(tmp_path / "far.gds", [(ACTIV, 0, 0, 1, 1)] + tie(25)))
    assert code == 0
    assert figures["tie_distance_um"] == pytest.approx(25.0, abs=0.05)
    assert figures["tie_distance_um"] > 20 and "flag:" in output


def test_worst_region_in_both_orders(tmp_path):
    near_first = [(ACTIV, 5, 0, 6, 1), (ACTIV, 14, 0, 15, 1)] + tie(20)
    far_first = [(ACTIV, 35, 0, 36, 1), (ACTIV, 24, 0, 25, 1)] + tie(20)
    for name, shapes in (("near.gds", near_first), ("far.gds", far_first)):
        code, figures, _ = measure(write(tmp_path / name, shapes))
        assert code == 0
        assert figures["tie_distance_um"] == pytest.approx(15.0, abs=0.05)


# WIDE LINES
def test_narrow_space_beside_wide_metal1_flags(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 0.91, 5)]
    code, figures, output = measure(write(tmp_path / "wide.gds", shapes))
    assert code == 0
    assert figures["wide_space_violations"] == 1
    assert "Metal1 0.22 um" in output


def test_short_run_and_wide_metal2(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 0.91, 0.8),
              (METAL2, 0, 10, 0.5, 15), (METAL2, 0.73, 10, 0.93, 15)]
    code, figures, output = measure(write(tmp_path / "mixed.gds", shapes))
    assert code == 0
    assert figures["wide_space_violations"] == 1
    assert "Metal2 0.24 um" in output


# CLEAN LAYOUT
def test_clean_layout_passes(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 0.5, 5), (METAL1, 0.72, 0, 0.92, 5)] + tie(5)
    code, figures, output = measure(write(tmp_path / "clean.gds", shapes))
    assert code == 0
    assert figures["tie_distance_um"] == pytest.approx(5.0, abs=0.05)
    assert figures["wide_space_violations"] == 0
    assert "flag:" not in output


# BROKEN INPUT
def test_missing_layout_fails(tmp_path):
    code, figures, _ = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, figures, _ = measure(path)
    assert code != 0 and not figures


def test_cell_named_by_netlist(tmp_path):
    layout = write(tmp_path / "clean.gds", [(ACTIV, 0, 0, 1, 1)] + tie(5))
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\n.ends\n")
    code, figures, _ = measure(layout, netlist)
    assert code == 0 and figures["tie_distance_um"] == pytest.approx(5.0, abs=0.05)
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n")
    code, figures, _ = measure(layout, netlist)
    assert code != 0 and not figures


def test_missing_ties_fail(tmp_path):
    code, figures, _ = measure(write(tmp_path / "untied.gds", [(ACTIV, 0, 0, 1, 1)]))
    assert code != 0 and "tie_distance_um" not in figures


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
