# ----------------------------------------------------------------------------
# test_rhigh_layers.py  nSD and EXTBlock over hand-built rhigh cells
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rhigh_layers.py"

# GDS layers of the kit, stated here apart from the script
GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
MARKER   = (128, 0)
METAL1   = (8, 0)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def segment(layout, name):
    """One rhigh of w 0.5 um and l 1.39 um, with its poly ends, as Magic draws it."""
    cell = layout.create_cell(name)
    shapes = {
        MARKER:  [(-0.25, -0.695, 0.25, 0.695)],
        GATPOLY: [(-0.25, 0.695, 0.25, 1.125), (-0.25, -1.125, 0.25, -0.695),
                  (3.0, -1.0, 3.5, 1.0)],   # loose poly, no part of the body
        METAL1:  [(-0.23, 0.895, 0.23, 1.055)],
    }
    for info, boxes in shapes.items():
        layer = layout.layer(*info)
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))
    return cell


def boxes(path, cell_name, info, flat=False):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    layer = layout.find_layer(*info)
    if layer is None:
        return []
    shapes = cell.begin_shapes_rec(layer) if flat else cell.shapes(layer)
    region = db.Region(shapes).merged()
    return sorted(str(polygon.bbox().to_dtype(layout.dbu)) for polygon in region.each())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_body_grown_by_0p18(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    unit = segment(layout, "unit")
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, 0)))
    path = tmp_path / "one.gds"
    layout.write(str(path))

    result = run(path)
    assert result.returncode == 0, result.stderr

    # Marker and touching poly ends span 0.5 by 2.25 um; the loose poly is left out
    expected = ["(-0.43,-1.305;0.43,1.305)"]
    assert boxes(path, "unit", NSD) == expected
    assert boxes(path, "unit", EXTBLOCK) == expected


def test_neighbour_gap_filled_in_extblock_only(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    unit = segment(layout, "unit")
    for x in (0.0, 1.0):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert run(path).returncode == 0

    # A 1.0 um pitch leaves 0.14 um between the grown bodies
    assert boxes(path, "top", EXTBLOCK, flat=True) == ["(-0.43,-1.305;1.43,1.305)"]
    assert len(boxes(path, "top", NSD, flat=True)) == 2


def test_wide_gap_left_open(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    unit = segment(layout, "unit")
    for x in (0.0, 2.0):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "apart.gds"
    layout.write(str(path))

    assert run(path).returncode == 0
    assert len(boxes(path, "top", EXTBLOCK, flat=True)) == 2


# ----------------------------------------------------------------------------
# Cells without rhigh and bad input
# ----------------------------------------------------------------------------

def test_cell_without_rhigh_untouched(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0, 0, 0.5, 2.0))
    path = tmp_path / "mos.gds"
    layout.write(str(path))
    before = path.read_bytes()

    result = run(path)
    assert result.returncode == 0
    assert "0 cells" in result.stdout
    assert path.read_bytes() == before


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    result = run(path)
    assert result.returncode != 0
    assert path.read_text() == "not a stream\n"
