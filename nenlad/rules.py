# ----------------------------------------------------------------------------
# rules.py  LU.b and wide-metal spacing of a drawn cell
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    db = None


class RulesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------

# GDS layer and datatype, as in the kit's KLayout layer properties
ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)
NBULAY      = (32, 0)
GATPOLY     = (5, 0)

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_LIMIT_UM = 20.0
LU_B_FIRST_UM = 1.0
LU_B_STEP_UM  = 0.005
DISK_SIDES    = 64
SEARCH_STEPS  = 64

# Wide-line spaces from the SG13G2 Layout Rules, section 5.16 Metal1 (M1.e,
# M1.f), section 5.17 Metal(n=2-5) (Mn.e, Mn.f) and section 5.25 TopMetal2
# (TM2.bR). TopMetal1 has no wide-line rule. The IND waiver of TM2.bR is not
# applied, so TopMetal2 can only read pessimistic.
#   layer        GDS        rule      wider than  run above  space (um)
WIDE_RULES = [
    ("Metal1",    (8, 0),   "M1.e",    0.30,       1.0,      0.22),
    ("Metal1",    (8, 0),   "M1.f",   10.00,      10.0,      0.60),
    ("Metal2",    (10, 0),  "Mn.e",    0.39,       1.0,      0.24),
    ("Metal2",    (10, 0),  "Mn.f",   10.00,      10.0,      0.60),
    ("Metal3",    (30, 0),  "Mn.e",    0.39,       1.0,      0.24),
    ("Metal3",    (30, 0),  "Mn.f",   10.00,      10.0,      0.60),
    ("Metal4",    (50, 0),  "Mn.e",    0.39,       1.0,      0.24),
    ("Metal4",    (50, 0),  "Mn.f",   10.00,      10.0,      0.60),
    ("Metal5",    (67, 0),  "Mn.e",    0.39,       1.0,      0.24),
    ("Metal5",    (67, 0),  "Mn.f",   10.00,      10.0,      0.60),
    ("TopMetal2", (134, 0), "TM2.bR",  5.00,      50.0,      5.00),
]

# Spaces are searched only this far beyond each rule. A margin that reaches
# the cap is a lower bound, and it is also the figure when no metal has a
# wide shape at all.
MARGIN_CAP_UM = 2.0


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RulesError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None

    tops = sorted(cell.name for cell in layout.top_cells())
    if cell_name is None:
        if len(tops) != 1:
            raise RulesError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RulesError(f"{path}: no cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, point):
    return point.x * layout.dbu, point.y * layout.dbu


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * side / DISK_SIDES)),
                 round(radius * math.sin(2 * math.pi * side / DISK_SIDES)))
        for side in range(DISK_SIDES)
    ])


def beyond(rest, outline, radius):
    """The part of rest farther than radius from every tie."""
    # Each tie edge swept by the disk, and only the edges that can reach rest.
    # This is far quicker than a Minkowski sum of the tie polygons with holes.
    near = outline.interacting(rest.sized(radius))
    shape = disk(radius)
    return rest - db.Region([shape.minkowski_sum(edge, False) for edge in near.each()])


def farthest(layout, nplus, ties):
    """Largest distance from nplus to the nearest of ties, in database units,
    and the N+ piece that holds the farthest point."""
    # Double the radius until the ties cover every N+ area, then bisect.
    # The disk is inscribed in the circle, so the figure can only read high,
    # by at most 0.12 % plus one step.
    rest = nplus - ties
    outline = ties.edges()
    low = 0
    high = 0 if rest.is_empty() else None
    trial = round(LU_B_FIRST_UM / layout.dbu)
    step = max(1, round(LU_B_STEP_UM / layout.dbu))
    for _ in range(SEARCH_STEPS):
        if high is not None and high - low <= step:
            break
        if high is not None:
            trial = (low + high) // 2
        farther = beyond(rest, outline, trial)
        if farther.is_empty():
            high = trial
        else:
            low, rest = trial, farther
            trial *= 2
    else:
        raise RulesError("LU.b search did not converge")

    # An N+ area that is also a tie (nSD drawn over pSD) is at distance 0
    piece = max((rest if high else nplus).each(), key=lambda polygon: polygon.area())
    return high, piece


def lu_b(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    everywhere = db.Region(cell.bbox().enlarged(1, 1))

    # Derived layers of the SG13G2 Layout Rules, section 4.2, for LU.b of
    # section 7.2.2
    #   nSD            NOT (pSD OR nSD:block) OR nSD:drawing
    #   PWell          NOT (NWell OR PWell:block) OR PWell:drawing
    #   N+Activ        Activ AND nSD, taken inside PWell as LU.b asks
    #   substrate tie  (Activ AND pSD) inside PWell
    nsd = (everywhere - psd - region(layout, cell, NSD_BLOCK)) + region(layout, cell, NSD)
    nwell = region(layout, cell, NWELL)
    pwell = (everywhere - nwell - region(layout, cell, PWELL_BLOCK)) + region(layout, cell, PWELL)
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        raise RulesError(f"{cell.name}: no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RulesError(f"{cell.name}: N+ active but no substrate tie (P+ active outside NWell)")

    # An isolated p-well (nBuLay outside NWell, as the kit's deck derives it)
    # is held only by its own ties, and the substrate only by ties outside
    # every isolated p-well, so each is measured apart.
    isolated = (region(layout, cell, NBULAY) - nwell) & pwell
    substrate = everywhere - isolated
    domains = [("the substrate", substrate)] + [
        ("the isolated p-well at ({:.3f}, {:.3f}) um".format(*microns(layout, well.bbox().center())),
         db.Region(well)) for well in isolated.each()]

    worst = None
    for name, domain in domains:
        inside = nplus & domain
        if inside.is_empty():
            continue
        own = ties & domain
        if own.is_empty():
            raise RulesError(f"{cell.name}: N+ active in {name} but no tie there")
        distance, piece = farthest(layout, inside, own)
        if worst is None or distance > worst[0]:
            worst = (distance, piece)

    distance, piece = worst
    return dict(distance=distance * layout.dbu, where=microns(layout, piece.bbox().center()),
                areas=nplus.count(), ties=ties.count(), wells=isolated.count())


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space(layout, cell):
    dbu = layout.dbu
    layers = {}
    for name, layer, rule, width, run, space in WIDE_RULES:
        if name not in layers:
            layers[name] = dict(metal=region(layout, cell, layer), threshold=width, judged=False, worst=None)
        entry = layers[name]

        # An opening by half the width keeps exactly the parts wider than it
        half = round(width / 2 / dbu)
        wide = entry["metal"].sized(-half).sized(half)
        if wide.is_empty():
            continue
        entry["judged"] = True

        # Edges are checked, not regions, because a region check against its
        # own wide part shields every pair of two wide lines. Only the wide
        # outline that is also metal outline counts, so that no run passes
        # through a narrow neck of the same shape. The projection metric makes
        # each pair the facing overlap of two edges.
        outline = wide.edges() & entry["metal"].edges()
        pairs = entry["metal"].edges().separation_check(
            outline, round((space + MARGIN_CAP_UM) / dbu), False,
            db.Metrics.Projection, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            found = pair.distance() * dbu
            if entry["worst"] is None or found - space < entry["worst"]["margin"]:
                entry["worst"] = dict(margin=found - space, rule=rule, found=found, space=space,
                                      where=microns(layout, pair.bbox().center()))

    if all(entry["metal"].is_empty() for entry in layers.values()):
        raise RulesError(f"{cell.name}: no shape on Metal1 to Metal5 or TopMetal2, "
                         "so the wide-metal spacing has nothing to measure")
    judged = {name: entry for name, entry in layers.items() if entry["judged"]}
    for entry in judged.values():
        entry["margin"] = entry["worst"]["margin"] if entry["worst"] else MARGIN_CAP_UM
    worst = min(judged, key=lambda name: judged[name]["margin"], default=None)
    return dict(margin=judged[worst]["margin"] if worst else MARGIN_CAP_UM, worst=worst, layers=layers)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(found):
    lines = []
    if "lu_b" in found:
        result = found["lu_b"]
        lines.append(f"lu_b_um = {result['distance']:.3f}")
        lines.append(f"LU.b worst point at ({result['where'][0]:.3f}, {result['where'][1]:.3f}) um, "
                     f"limit {LU_B_LIMIT_UM:g} um, {result['areas']} N+ areas, {result['ties']} ties, "
                     f"{result['wells']} isolated p-wells")

    if "wide_space" in found:
        result = found["wide_space"]
        layers = result["layers"]
        lines.append(f"wide_space_margin_um = {result['margin']:.3f}")
        if result["worst"] is None:
            lines.append(f"wide space judged on no layer, no metal has a wide shape, "
                         f"the figure is the {MARGIN_CAP_UM:g} um search cap")
        elif layers[result["worst"]]["worst"] is None:
            lines.append(f"wide space has no neighbour within reach, "
                         f"the figure is a lower bound at the {MARGIN_CAP_UM:g} um search cap")
        else:
            worst = layers[result["worst"]]["worst"]
            lines.append(f"wide space worst on {result['worst']} ({worst['rule']}) at "
                         f"({worst['where'][0]:.3f}, {worst['where'][1]:.3f}) um, "
                         f"space {worst['found']:.3f} um against {worst['space']:g} um")
        for name, entry in layers.items():
            if not entry["judged"]:
                lines.append(f"{name} not judged, no shape wider than {entry['threshold']:g} um")
            elif entry["worst"] is None:
                lines.append(f"{name} margin at least {MARGIN_CAP_UM:g} um, no neighbour within reach")
            else:
                lines.append(f"{name} margin {entry['margin']:.3f} um ({entry['worst']['rule']})")
    return lines


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

MOS_LINE = re.compile(r"^x\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)


def gate_count(layout, cell):
    gates = region(layout, cell, ACTIV) & region(layout, cell, GATPOLY)
    return gates.merged().count()


def netlist_match(path, layout, cell):
    """The measured layout must be the one extracted into the netlist: the
    same cell name and one MOS line for every gate in the GDS."""
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such netlist")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    name = cell.name
    if name.lower() not in (found.lower() for found in names):
        raise RulesError(f"{path}: no subcircuit {name} in the netlist")
    devices = sum(1 for line in lines if MOS_LINE.match(line.strip()))
    gates = gate_count(layout, cell)
    if devices != gates:
        raise RulesError(f"{path}: {devices} MOS in the netlist against {gates} gates in the layout")
    return f"netlist: {devices} MOS, as many as the layout's gates"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nenlad.rules",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Measure two SG13G2 layout rules on the flattened cell and print them:\n"
                    "  lu_b_um               largest distance from N+ active outside NWell to the\n"
                    "                        nearest tie of its own p-well, the substrate or an\n"
                    "                        isolated p-well (LU.b, at most 20 um)\n"
                    "  wide_space_margin_um  smallest space beside a wide metal line less the space\n"
                    "                        required (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), negative when violated",
        epilog="A layer with no wide shape is not judged and is listed as such. A margin is searched\n"
               f"up to {MARGIN_CAP_UM:g} um, and the figure reads {MARGIN_CAP_UM:g} when no wide shape has a\n"
               "neighbour within reach or when no metal has a wide shape. Exit status 1 for a missing\n"
               "or unreadable GDS, a missing cell, a cell with no N+ active or no substrate tie, N+\n"
               "active in a p-well with no tie of its own (LU.b), a cell with no metal (wide\n"
               "spacing), and any unexpected error. A violated rule is only a figure, and the exit\n"
               "status stays 0.",
    )
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to measure, by default the only top cell")
    parser.add_argument("--only", choices=("lu_b", "wide_space"), help="measure one rule only")
    parser.add_argument("--netlist", help="extracted netlist of the cell, whose MOS count must equal the layout's gates")
    args = parser.parse_args(argv)

    if db is None:
        print("rules: error: the klayout Python module is missing (pip install klayout)", file=sys.stderr)
        return 1
    checks = {"lu_b": lu_b, "wide_space": wide_space}
    try:
        layout, cell = load(args.gds, args.cell)
        matched = netlist_match(args.netlist, layout, cell) if args.netlist else None
        found = {name: check(layout, cell) for name, check in checks.items()
                 if args.only in (None, name)}
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"rules: error: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    if matched:
        print(matched)
    for line in report(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
