# ----------------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing on hand-built layouts
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nenlad import rules

ROOT = Path(__file__).resolve().parents[1]

# GDS layers of the kit, stated here apart from the script
ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
NBULAY      = (32, 0)
METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# The figure pattern of a bench log, and any line that could be taken for one
FIGURE = re.compile(r"^([a-z_]\w*) = (-?\d+\.\d+)$")
LOOKS_LIKE_FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")

CAP = rules.MARGIN_CAP_UM


def write_gds(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(capsys, path, *options):
    code = rules.main([str(path), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    found = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
        else:
            assert not LOOKS_LIKE_FIGURE.match(line), line
    return found


def run_lu_b(capsys, tmp_path, shapes):
    code, out, err = measure(capsys, write_gds(tmp_path / "lu.gds", shapes), "--only", "lu_b")
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["lu_b_um"]
    where = re.search(r"worst point at \((-?[\d.]+), (-?[\d.]+)\) um", out)
    return found["lu_b_um"], (float(where[1]), float(where[2]))


def run_wide(capsys, tmp_path, shapes):
    code, out, err = measure(capsys, write_gds(tmp_path / "wide.gds", shapes), "--only", "wide_space")
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["wide_space_margin_um"]
    return found["wide_space_margin_um"], out


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def pair(layer, width, space, run, x=0.0, y=0.0, other=None):
    """Two lines side by side, the first of the given width."""
    other = width if other is None else other
    return [(METAL[layer], (x, y, x + width, y + run)),
            (METAL[layer], (x + width + space, y, x + width + space + other, y + run))]


# ----------------------------------------------------------------------------
# LU.b known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far", [19.5, 20.5])
def test_lu_b_far_end(capsys, tmp_path, far):
    distance, where = run_lu_b(capsys, tmp_path, tie(-1, -1, 0, 2) + nplus(1, 0, far, 1))
    assert distance == pytest.approx(far, abs=0.01)
    assert (distance > rules.LU_B_LIMIT_UM) == (far > 20)
    assert where[0] == pytest.approx(far, abs=0.01)
    assert 0 <= where[1] <= 1


@pytest.mark.parametrize("far", [19.5, 20.5])
def test_lu_b_is_euclidean(capsys, tmp_path, far):
    # The far corner sits at (0.6, 0.8) times the distance from the tie corner
    x, y = 0.6 * far, 0.8 * far
    distance, where = run_lu_b(capsys, tmp_path, tie(-1, -1, 0, 0) + nplus(x - 1, y - 1, x, y))
    assert distance == pytest.approx(far, abs=0.04)
    assert where == pytest.approx((x, y), abs=0.05)


@pytest.mark.parametrize("left, right", [(12, 18), (18, 12)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_lu_b_worst_area_in_either_order(capsys, tmp_path, left, right, tie_first):
    areas = nplus(-left, 0, -1, 1) + nplus(1, 0, right, 1)
    shapes = tie(-0.5, -1, 0.5, 2) + areas if tie_first else areas[::-1] + tie(-0.5, -1, 0.5, 2)
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(17.5, abs=0.01)
    assert where[0] == pytest.approx(18 if right > left else -18, abs=0.01)


def test_lu_b_inside_a_ring(capsys, tmp_path):
    # Inner edge 15 um from the centre on every side
    ring = tie(-16, -16, 16, -15) + tie(-16, 15, 16, 16) + tie(-16, -15, -15, 15) + tie(15, -15, 16, 15)
    distance, where = run_lu_b(capsys, tmp_path, ring + nplus(-0.5, -0.5, 0.5, 0.5))
    assert distance == pytest.approx(15.0, abs=0.01)
    assert where == pytest.approx((0, 0), abs=0.01)


def test_lu_b_abutted_tie(capsys, tmp_path):
    distance, _ = run_lu_b(capsys, tmp_path, tie(-1, -0.5, 0, 1.5) + nplus(0, 0, 8, 1))
    assert distance == pytest.approx(8.0, abs=0.01)


def test_lu_b_nsd_drawn_over_psd_is_both(capsys, tmp_path):
    # The derived nSD keeps nSD:drawing, so this active is an N+ area and a tie at once
    shapes = tie(0, 0, 4, 1) + [((7, 0), (0, 0, 4, 1))]
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == 0.0
    assert where == pytest.approx((2.0, 0.5))


@pytest.mark.parametrize("cover, expected", [
    (NWELL, 10.0),         # P+ in NWell is no N+ area of LU.b
    (PWELL_BLOCK, 10.0),   # no PWell there either
    ((31, 2), 30.0),       # NWell pin layer, so the far area counts
    ((46, 2), 30.0),
])
def test_lu_b_far_area_only_outside_nwell(capsys, tmp_path, cover, expected):
    shapes = tie(-1, -1, 0, 7) + nplus(1, 0, 10, 1) + nplus(1, 5, 30, 6) + [(cover, (0.5, 4, 31, 7))]
    distance, _ = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("cover, expected", [
    (NWELL, 25.0),         # the near tie is an NWell area, so only the far tie counts
    ((31, 2), 10.0),
])
def test_lu_b_tie_only_outside_nwell(capsys, tmp_path, cover, expected):
    shapes = tie(-16, -1, -15, 2) + tie(-1, -1, 0, 2) + [(cover, (-2, -2, 0.5, 3))] + nplus(1, 0, 10, 1)
    distance, _ = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(expected, abs=0.01)


def isolated_well(x0, y0, x1, y1):
    """An n-well ring 2 um wide around the hole, with nBuLay 1 um into it."""
    return [(NWELL, (x0 - 2, y0 - 2, x1 + 2, y0)), (NWELL, (x0 - 2, y1, x1 + 2, y1 + 2)),
            (NWELL, (x0 - 2, y0, x0, y1)), (NWELL, (x1, y0, x1 + 2, y1)),
            (NBULAY, (x0 - 1, y0 - 1, x1 + 1, y1 + 1))]


def test_lu_b_isolated_well_counts_its_own_tie_only(capsys, tmp_path):
    # The substrate tie sits 7 um from the N+ across the ring, the well's own
    # tie 13 um away inside the hole
    shapes = (isolated_well(0, 0, 20, 10) + tie(-6, 4, -5, 6)
              + nplus(1, 4, 2, 6) + tie(14, 1, 15, 9) + tie(-30, 4, -29, 6) + nplus(-24, 4, -23, 6))
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(13.0, abs=0.01)
    assert where == pytest.approx((1.0, 5.0), abs=0.01)


def test_lu_b_substrate_ignores_a_well_tie(capsys, tmp_path):
    # The substrate N+ is 7 um from the well's tie but 17 um from its own
    shapes = (isolated_well(0, 0, 20, 10) + tie(1, 4, 2, 6) + nplus(3, 4, 4, 6)
              + nplus(-6, 4, -5, 6) + tie(-23, 4, -22, 6))
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(17.0, abs=0.01)
    assert where == pytest.approx((-5.0, 5.0), abs=0.01)


@pytest.mark.parametrize("well_gap, substrate_gap", [(15, 9), (9, 15)])
def test_lu_b_worst_of_well_and_substrate_in_either_order(capsys, tmp_path, well_gap, substrate_gap):
    shapes = (isolated_well(0, 0, 30, 10) + tie(1, 4, 2, 6) + nplus(2 + well_gap - 1, 4, 2 + well_gap, 6)
              + tie(-8, 4, -7, 6) + nplus(-8 - substrate_gap, 4, -7 - substrate_gap, 6))
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(max(well_gap, substrate_gap), abs=0.01)
    assert (where[0] > 0) == (well_gap > substrate_gap)


def test_lu_b_two_wells_measured_apart(capsys, tmp_path):
    # The second well has a tie 4 um from its N+, the first one 8 um
    shapes = (isolated_well(0, 0, 20, 10) + tie(1, 4, 2, 6) + nplus(9, 4, 10, 6)
              + isolated_well(30, 0, 50, 10) + tie(31, 4, 32, 6) + nplus(35, 4, 36, 6)
              + tie(-6, 4, -5, 6) + nplus(-8, 4, -7, 6))
    distance, where = run_lu_b(capsys, tmp_path, shapes)
    assert distance == pytest.approx(8.0, abs=0.01)
    assert where[0] == pytest.approx(10.0, abs=0.01)


# ----------------------------------------------------------------------------
# LU.b inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shapes, message", [
    (tie(-1, -1, 0, 2), "no N+ active outside NWell"),
    (nplus(1, 0, 10, 1), "no substrate tie"),
    (nplus(-1, -1, 0, 2) + nplus(1, 0, 10, 1), "no substrate tie"),     # tie drawn without pSD
    ([(PSD, (-1, -1, 0, 2))] + nplus(1, 0, 10, 1), "no substrate tie"),  # pSD without Activ
    (tie(-1, -1, 0, 2) + nplus(1, 0, 10, 1) + [(NWELL, (-2, -2, 11, 3))], "no N+ active outside NWell"),
    # N+ in an isolated p-well with only a substrate tie beside it
    (isolated_well(0, 0, 20, 10) + nplus(1, 4, 2, 6) + tie(-6, 4, -5, 6),
     "N+ active in the isolated p-well at (10.000, 5.000) um but no tie there"),
    # Substrate N+ with only a well tie
    (isolated_well(0, 0, 20, 10) + tie(1, 4, 2, 6) + nplus(-6, 4, -5, 6),
     "N+ active in the substrate but no tie there"),
])
def test_lu_b_cannot_run(capsys, tmp_path, shapes, message):
    code, out, err = measure(capsys, write_gds(tmp_path / "lu.gds", shapes), "--only", "lu_b")
    assert code == 1
    assert message in err
    assert out == ""


# ----------------------------------------------------------------------------
# Wide-metal spacing known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("space, margin", [(0.23, 0.01), (0.21, -0.01)])
@pytest.mark.parametrize("other", [0.35, 0.25])
def test_metal1_wide_line(capsys, tmp_path, space, margin, other):
    value, out = run_wide(capsys, tmp_path, pair("Metal1", 0.35, space, 2.0, other=other))
    assert value == pytest.approx(margin, abs=1e-6)
    assert "worst on Metal1 (M1.e)" in out
    assert "Metal2 not judged, no shape wider than 0.39 um" in out


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, margin", [(0.25, 0.01), (0.23, -0.01)])
def test_metaln_wide_line(capsys, tmp_path, layer, space, margin):
    value, out = run_wide(capsys, tmp_path, pair(layer, 0.45, space, 2.0))
    assert value == pytest.approx(margin, abs=1e-6)
    assert f"worst on {layer} (Mn.e)" in out


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "Mn.f")])
@pytest.mark.parametrize("space, margin", [(0.61, 0.01), (0.59, -0.01)])
def test_very_wide_line(capsys, tmp_path, layer, rule, space, margin):
    value, out = run_wide(capsys, tmp_path, pair(layer, 10.5, space, 12.0))
    assert value == pytest.approx(margin, abs=1e-6)
    assert f"worst on {layer} ({rule})" in out


@pytest.mark.parametrize("width, run", [
    (10.0, 12.0),   # not wider than 10 um
    (10.5, 10.0),   # run not above 10 um
])
def test_very_wide_rule_needs_both(capsys, tmp_path, width, run):
    value, out = run_wide(capsys, tmp_path, pair("Metal1", width, 0.59, run))
    assert value == pytest.approx(0.59 - 0.22, abs=1e-6)
    assert "(M1.e)" in out


def test_run_through_a_neck_does_not_count(capsys, tmp_path):
    # Two plates joined by a 2 um neck leave runs of 5 um either side of it
    shapes = pair("Metal1", 10.5, 0.5, 12.0) + [(METAL["Metal1"], (10.5, 5, 11.0, 7))]
    value, out = run_wide(capsys, tmp_path, shapes)
    assert value == pytest.approx(0.5 - 0.22, abs=1e-6)
    assert "(M1.e)" in out


def test_run_through_a_stub_does_not_count(capsys, tmp_path):
    # A 9 um stub on the end of a 12 um line, with a bar 0.25 um beyond it.
    # Through the stub the bar is 0.55 um from the wide line, but that is no space.
    shapes = [(METAL["Metal1"], (0, 0, 12, 12)),
              (METAL["Metal1"], (1.5, 12, 10.5, 12.3)),
              (METAL["Metal1"], (0, 12.55, 12, 13.55))]
    value, out = run_wide(capsys, tmp_path, shapes)
    assert value == pytest.approx(0.25 - 0.22, abs=1e-6)
    assert "worst on Metal1 (M1.e) at (6.000, 12.425) um" in out


@pytest.mark.parametrize("space, margin", [(5.1, 0.1), (4.9, -0.1)])
def test_topmetal2_wide_line(capsys, tmp_path, space, margin):
    value, out = run_wide(capsys, tmp_path, pair("TopMetal2", 6.0, space, 60.0))
    assert value == pytest.approx(margin, abs=1e-6)
    assert "worst on TopMetal2 (TM2.bR)" in out


def test_topmetal2_short_run_is_a_lower_bound(capsys, tmp_path):
    value, out = run_wide(capsys, tmp_path, pair("TopMetal2", 6.0, 4.9, 40.0))
    assert value == CAP
    assert f"TopMetal2 margin at least {CAP:g} um" in out
    assert "the figure is a lower bound" in out


@pytest.mark.parametrize("wide, space, margin", [
    (0.35, 0.21, -0.01),
    (0.31, 0.21, -0.01),
    (0.30, 0.21, None),    # neither line is wider than 0.3 um
    (0.25, 0.20, None),
])
def test_narrow_line_beside_wide_line(capsys, tmp_path, wide, space, margin):
    value, out = run_wide(capsys, tmp_path, pair("Metal1", 0.25, space, 2.0, other=wide))
    if margin is None:
        assert value == CAP
        assert "judged on no layer" in out
        assert "Metal1 not judged, no shape wider than 0.3 um" in out
    else:
        assert value == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(1.0, CAP), (1.1, -0.01)])
def test_run_must_exceed_one_micron(capsys, tmp_path, run, margin):
    value, _ = run_wide(capsys, tmp_path, pair("Metal1", 0.35, 0.21, run))
    assert value == pytest.approx(margin, abs=1e-6)


def test_wrong_layers_do_not_count(capsys, tmp_path):
    shapes = (pair("Metal1", 0.35, 0.25, 2.0)
              + [((8, 2), box) for _, box in pair("Metal1", 0.35, 0.21, 2.0, y=5)]
              + pair("TopMetal1", 0.35, 0.21, 2.0, y=10)
              + pair("Metal2", 0.35, 0.21, 2.0, y=15))
    value, out = run_wide(capsys, tmp_path, shapes)
    assert value == pytest.approx(0.03, abs=1e-6)
    assert "worst on Metal1 (M1.e) at (0.475, 1.000) um" in out


@pytest.mark.parametrize("first, second", [(0.23, 0.26), (0.26, 0.23)])
def test_worst_pair_in_either_order(capsys, tmp_path, first, second):
    shapes = pair("Metal1", 0.35, first, 2.0) + pair("Metal1", 0.35, second, 2.0, x=5)
    value, out = run_wide(capsys, tmp_path, shapes)
    assert value == pytest.approx(0.01, abs=1e-6)
    x = 0.35 + 0.115 if first < second else 5 + 0.35 + 0.115
    assert f"worst on Metal1 (M1.e) at ({x:.3f}, 1.000) um" in out


@pytest.mark.parametrize("metal1, metal4, layer", [
    (0.25, 0.25, "Metal4"),   # margins 0.03 and 0.01
    (0.23, 0.27, "Metal1"),   # margins 0.01 and 0.03
])
def test_worst_layer_in_either_order(capsys, tmp_path, metal1, metal4, layer):
    shapes = pair("Metal1", 0.35, metal1, 2.0) + pair("Metal4", 0.45, metal4, 2.0, y=5)
    value, out = run_wide(capsys, tmp_path, shapes)
    assert value == pytest.approx(0.01, abs=1e-6)
    assert f"worst on {layer}" in out
    assert "Metal1 margin" in out and "Metal4 margin" in out


def test_no_metal_cannot_run(capsys, tmp_path):
    shapes = tie(-1, -1, 0, 2) + nplus(1, 0, 10, 1) + pair("TopMetal1", 2.0, 2.0, 20.0)
    code, out, err = measure(capsys, write_gds(tmp_path / "bare.gds", shapes))
    assert code == 1
    assert "no shape on Metal1 to Metal5 or TopMetal2" in err
    assert out == ""


# ----------------------------------------------------------------------------
# Whole runs and files that must fail
# ----------------------------------------------------------------------------

BLOCK = tie(-1, -1, 0, 2) + nplus(1, 0, 12, 1) + pair("Metal2", 0.45, 0.30, 3.0, y=4)


def test_command_line_prints_both_figures(tmp_path):
    path = write_gds(tmp_path / "block.gds", BLOCK, cells=("nenlad_ladder",))
    done = subprocess.run([sys.executable, "-m", "nenlad.rules", str(path), "nenlad_ladder"],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"lu_b_um": 12.0, "wide_space_margin_um": 0.06}, abs=0.01)


def test_named_cell_among_several(capsys, tmp_path):
    path = write_gds(tmp_path / "two.gds", BLOCK, cells=("nenlad_ladder", "nenlad_sinks"))
    code, out, err = measure(capsys, path, "nenlad_sinks")
    assert code == 0, err
    assert figures(out)["lu_b_um"] == pytest.approx(12.0, abs=0.01)


def test_unexpected_error_fails(capsys, tmp_path, monkeypatch):
    def broken(layout, cell):
        raise ValueError("broken on purpose")
    monkeypatch.setattr(rules, "wide_space", broken)
    code, out, err = measure(capsys, write_gds(tmp_path / "block.gds", BLOCK))
    assert code == 1
    assert "unexpected ValueError" in err
    assert out == ""


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no layout\n")
    return path


def _truncated(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", BLOCK).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def _empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make, options, message", [
    (lambda tmp_path: tmp_path / "absent.gds", [], "no such file"),
    (_garbled, [], "not a GDS file"),
    (_empty, [], "not a GDS file"),
    (_truncated, [], "cannot read GDS"),
    (lambda tmp_path: write_gds(tmp_path / "b.gds", BLOCK), ["nosuchcell"], "no cell nosuchcell"),
    (lambda tmp_path: write_gds(tmp_path / "t.gds", BLOCK, cells=("a", "b")), [], "2 top cells (a, b), name one"),
])
def test_bad_file_fails(capsys, tmp_path, make, options, message):
    code, out, err = measure(capsys, make(tmp_path), *options)
    assert code == 1
    assert message in err
    assert out == ""


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

NETLIST = """* two MOS
.subckt top A B VSS
X0 A G VSS VSS sg13_hv_nmos w=1u l=1u
X1 B G VSS VSS sg13_hv_nmos w=1u l=1u
.ends top
"""

GATES = [
    ((1, 0), (0, 0, 1, 3)), ((5, 0), (0, 1, 1, 2)),
    ((1, 0), (3, 0, 4, 3)), ((5, 0), (3, 1, 4, 2)),
    ((1, 0), (6, 0, 7, 3)), ((14, 0), (5.5, -0.5, 7.5, 3.5)),
]


@pytest.mark.parametrize("netlist, code, message", [
    (NETLIST, 0, "netlist: 2 MOS"),
    (NETLIST.replace("X1 B G VSS VSS sg13_hv_nmos w=1u l=1u\n", ""), 1, "1 MOS in the netlist against 2 gates"),
    (NETLIST.replace("top", "other"), 1, "no subcircuit top"),
])
def test_netlist_must_match_layout(capsys, tmp_path, netlist, code, message):
    # Two gates on N+ and a ptap, which is active under pSD with no gate
    gds = write_gds(tmp_path / "gates.gds", GATES)
    (tmp_path / "top.spice").write_text(netlist)
    found, out, err = measure(capsys, gds, "top", "--only", "lu_b", "--netlist", str(tmp_path / "top.spice"))
    assert found == code
    assert message in out + err


def test_missing_netlist_fails(capsys, tmp_path):
    gds = write_gds(tmp_path / "gates.gds", GATES)
    code, _, err = measure(capsys, gds, "top", "--netlist", str(tmp_path / "absent.spice"))
    assert code == 1
    assert "no such netlist" in err
