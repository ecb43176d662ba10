import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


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


def test_ties_and_active_in_a_well_do_not_count(tmp_path):
    well = [(NWELL, 2, -2, 12, 3), (ACTIV, 4, 0, 5, 1)] + tie(8)
    code, figures, _ = measure(write(tmp_path / "well.gds", [(ACTIV, 0, 0, 1, 1)] + well + tie(25)))
    assert code == 0
    assert figures["tie_distance_um"] == pytest.approx(25.0, abs=0.05)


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


def beside(layer, width, gap, run, neighbour=0.2):
    """A wide line and a narrow one at gap beside it over run, both starting at y = 0."""
    return [(layer, 0, 0, width, run + 2), (layer, width + gap, 0, width + gap + neighbour, run)]


@pytest.mark.parametrize("name, layer", [("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4),
                                         ("Metal5", METAL5)])
def test_upper_metals_need_024_um(tmp_path, name, layer):
    code, figures, output = measure(write(tmp_path / "near.gds", beside(layer, 0.5, 0.23, 5)))
    assert code == 0 and figures["wide_space_violations"] == 1
    assert f"{name} 0.24 um" in output
    code, figures, _ = measure(write(tmp_path / "clear.gds", beside(layer, 0.5, 0.24, 5)))
    assert code == 0 and figures["wide_space_violations"] == 0


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    shapes = beside(METAL1, 0.3, 0.21, 5) + [(METAL2, x + 20, y0, x1 + 20, y1)
                                             for _, x, y0, x1, y1 in beside(METAL2, 0.39, 0.23, 5)]
    code, figures, _ = measure(write(tmp_path / "limit.gds", shapes))
    assert code == 0 and figures["wide_space_violations"] == 0
    code, figures, _ = measure(write(tmp_path / "over.gds", beside(METAL1, 0.302, 0.21, 5)))
    assert code == 0 and figures["wide_space_violations"] == 1


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # a 0.5 um wide head on a 0.2 um line, with a neighbour 0.21 um away along the straight side
    short = [(METAL1, 0, 0, 0.5, 0.6), (METAL1, 0, 0, 0.2, 5), (METAL1, -0.41, 0, -0.21, 5)]
    code, figures, _ = measure(write(tmp_path / "short.gds", short))
    assert code == 0 and figures["wide_space_violations"] == 0
    long = [(METAL1, 0, 0, 0.5, 1.5), (METAL1, 0, 0, 0.2, 5), (METAL1, -0.41, 0, -0.21, 5)]
    code, figures, _ = measure(write(tmp_path / "long.gds", long))
    assert code == 0 and figures["wide_space_violations"] == 1
    # the same neighbour facing only the narrow part
    past = [(METAL1, 0, 0, 0.5, 1.5), (METAL1, 0, 0, 0.2, 5), (METAL1, -0.41, 3, -0.21, 5)]
    code, figures, _ = measure(write(tmp_path / "past.gds", past))
    assert code == 0 and figures["wide_space_violations"] == 0


def test_notch_in_a_wide_line_flags(tmp_path):
    shapes = [(METAL3, 0, 0, 2, 5), (METAL3, 0, 5, 0.5, 6.5), (METAL3, 0.73, 5, 2, 6.5)]
    code, figures, output = measure(write(tmp_path / "notch.gds", shapes))
    assert code == 0 and figures["wide_space_violations"] == 1
    assert "Metal3 0.24 um" in output


@pytest.mark.parametrize("name, layer", [("Metal1", METAL1), ("Metal4", METAL4)])
def test_lines_over_10_um_need_06_um(tmp_path, name, layer):
    code, figures, output = measure(write(tmp_path / "long.gds", beside(layer, 11, 0.5, 12)))
    assert code == 0 and figures["wide_space_violations"] == 1
    assert f"{name} 0.6 um beside lines over 10 um" in output
    for label, shapes in (("short", beside(layer, 11, 0.5, 9)), ("narrow", beside(layer, 10, 0.5, 12)),
                          ("clear", beside(layer, 11, 0.6, 12))):
        code, figures, _ = measure(write(tmp_path / f"{label}.gds", shapes))
        assert code == 0 and figures["wide_space_violations"] == 0, label


def test_wide_topmetal2_needs_5_um(tmp_path):
    code, figures, output = measure(write(tmp_path / "near.gds", beside(TOPMETAL2, 6, 4, 60, neighbour=2)))
    assert code == 0 and figures["wide_space_violations"] == 1
    assert "TopMetal2 5 um" in output
    for label, shapes in (("short", beside(TOPMETAL2, 6, 4, 40, neighbour=2)),
                          ("narrow", beside(TOPMETAL2, 5, 4, 60, neighbour=2)),
                          ("clear", beside(TOPMETAL2, 6, 5, 60, neighbour=2))):
        code, figures, _ = measure(write(tmp_path / f"{label}.gds", shapes))
        assert code == 0 and figures["wide_space_violations"] == 0, label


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
