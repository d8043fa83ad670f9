# ----------------------------------------------------------------------------
# test_wells.py  Isolated p-well junctions on hand-built layouts
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from nenlad import wells

CASES = Path(__file__).resolve().parent / "cases" / "wells"

# GDS layers of the kit, stated here apart from the script
NWELL  = (31, 0)
NBULAY = (32, 0)


def write_gds(path, buried, holes, extra_nwell=()):
    """One cell: an nBuLay box under an NWell box with the holes cut out."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    scale = 1 / layout.dbu
    nwell = db.Region(db.DBox(*buried).enlarged(2, 2).to_itype(layout.dbu))
    for hole in holes:
        nwell -= db.Region(db.DBox(*hole).to_itype(layout.dbu))
    for box in extra_nwell:
        nwell += db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(layout.layer(*NWELL)).insert(nwell.merged())
    cell.shapes(layout.layer(*NBULAY)).insert(db.Box(*(round(v * scale) for v in buried)))
    layout.write(str(path))
    return path


def run(capsys, tmp_path, gds, netlist, *options):
    out = tmp_path / "out.spice"
    code = wells.main([str(gds), str(netlist), "--nwell", "IREF", "-o", str(out), *options])
    captured = capsys.readouterr()
    return code, captured, out


# Two wells of 6 um along x by 12 um along y in a 30 by 20 um nBuLay
BURIED = (0, 0, 30, 20)
HOLES  = [(3, 4, 9, 16), (18, 4, 24, 16)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_two_wells_known_sizes(capsys, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES)
    code, captured, out = run(capsys, tmp_path, gds, CASES / "two_wells.spice")
    assert code == 0, captured.err
    lines = out.read_text().splitlines()
    added = [line for line in lines if line.startswith("XJ")]
    assert added == [
        "XJW0 na IREF dpwdnw w=8.1u l=14.1u",
        "XJW1 nb IREF dpwdnw w=8.1u l=14.1u",
        "XJB0 IREF VSS ddnwpsub w=30u l=20u",
    ]


def test_junctions_sit_inside_the_cell(capsys, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES)
    code, captured, out = run(capsys, tmp_path, gds, CASES / "two_wells.spice")
    assert code == 0, captured.err
    lines = out.read_text().splitlines()
    original = (CASES / "two_wells.spice").read_text().splitlines()
    assert [line for line in lines if not line.startswith("XJ") and "nenlad.wells" not in line] == original
    assert lines.index("XJB0 IREF VSS ddnwpsub w=30u l=20u") == lines.index(".ends cell") - 1


def test_substrate_and_nwell_nets_are_taken(capsys, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES)
    out = tmp_path / "out.spice"
    code = wells.main([str(gds), str(CASES / "two_wells.spice"), "--nwell", "G",
                       "--substrate", "vss", "-o", str(out)])
    assert code == 0
    assert "XJB0 G vss ddnwpsub w=30u l=20u" in out.read_text().splitlines()


# ----------------------------------------------------------------------------
# Layouts that cannot be matched to their nets
# ----------------------------------------------------------------------------

def test_unequal_wells_fail(capsys, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", BURIED, [(3, 4, 9, 16), (18, 4, 26, 16)])
    code, captured, out = run(capsys, tmp_path, gds, CASES / "two_wells.spice")
    assert code == 1
    assert "unequal size" in captured.err
    assert not out.exists()


def test_more_body_nets_than_wells_fail(capsys, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES)
    code, captured, _ = run(capsys, tmp_path, gds, CASES / "three_wells.spice")
    assert code == 1
    assert "2 isolated p-wells in the layout against 3" in captured.err


def test_well_that_is_no_rectangle_fails(capsys, tmp_path):
    # A notch of NWell into the first hole leaves an L-shaped well
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES, extra_nwell=[(3, 4, 5, 8)])
    code, captured, _ = run(capsys, tmp_path, gds, CASES / "two_wells.spice")
    assert code == 1
    assert "not a rectangle" in captured.err


def test_no_nbulay_fails(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("cell").shapes(layout.layer(*NWELL)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    code, captured, _ = run(capsys, tmp_path, gds, CASES / "two_wells.spice")
    assert code == 1
    assert "no nBuLay" in captured.err


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(capsys, tmp_path):
    code, captured, _ = run(capsys, tmp_path, tmp_path / "none.gds", CASES / "two_wells.spice")
    assert code == 1
    assert "no such file" in captured.err


def test_text_file_as_gds_fails(capsys, tmp_path):
    code, captured, _ = run(capsys, tmp_path, CASES / "two_wells.spice", CASES / "two_wells.spice")
    assert code == 1
    assert "not a GDS file" in captured.err


@pytest.mark.parametrize("name, message", [
    ("none.spice", "no such netlist"),
    ("no_ends.spice", "has no .ends"),
    ("other_cell.spice", "no subcircuit cell"),
    ("short_mos.spice", "too few nodes"),
])
def test_bad_netlist_fails(capsys, tmp_path, name, message):
    gds = write_gds(tmp_path / "cell.gds", BURIED, HOLES)
    code, captured, out = run(capsys, tmp_path, gds, CASES / name)
    assert code == 1
    assert message in captured.err
    assert not out.exists()
