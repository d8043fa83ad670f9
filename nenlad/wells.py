# ----------------------------------------------------------------------------
# wells.py  Isolated p-well junctions added to an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from nenlad.rules import MOS_LINE, NBULAY, NWELL, RulesError, db, load, microns, region


class WellsError(Exception):
    pass


# The kit's isolbox takes the outer size of the well, and its p-well junction
# is the inner area (w - 2.1 um) by (l - 2.1 um), so each hole is grown by
# 1.05 um a side. The nBuLay junction to the substrate is the whole nBuLay.
RING_UM = 1.05


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def boxes(layout, shapes, what):
    found = []
    for polygon in shapes.each():
        box = polygon.bbox()
        if not polygon.is_box():
            x, y = microns(layout, box.center())
            raise WellsError(f"{what} at ({x:.3f}, {y:.3f}) um is not a rectangle")
        found.append((round(box.width() * layout.dbu, 4), round(box.height() * layout.dbu, 4)))
    return found


def measure(layout, cell):
    """Sizes of the isolated p-wells (nBuLay outside NWell) and of the nBuLay."""
    buried = region(layout, cell, NBULAY)
    if buried.is_empty():
        raise WellsError(f"{cell.name}: no nBuLay, so the cell has no isolated p-well")
    holes = boxes(layout, buried - region(layout, cell, NWELL), "isolated p-well")
    if not holes:
        raise WellsError(f"{cell.name}: nBuLay lies wholly under NWell, so no p-well is isolated")
    return holes, boxes(layout, buried, "nBuLay")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path, cell_name):
    """Lines of the netlist, the index of the cell's .ends and the body nets
    of its MOS that are not the substrate."""
    if not os.path.isfile(path):
        raise WellsError(f"{path}: no such netlist")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell_name.lower()]), None)
    if start is None:
        raise WellsError(f"{path}: no subcircuit {cell_name}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise WellsError(f"{path}: subcircuit {cell_name} has no .ends")

    bodies = []
    for line in lines[start + 1:end]:
        if MOS_LINE.match(line.strip()):
            fields = line.split()
            if len(fields) < 6:
                raise WellsError(f"{path}: MOS line with too few nodes: {line.strip()}")
            bodies.append(fields[4])
    if not bodies:
        raise WellsError(f"{path}: subcircuit {cell_name} holds no MOS")
    return lines, end, bodies


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def junctions(holes, buried, wells, nwell, substrate):
    if len(set(holes)) != 1:
        sizes = ", ".join(f"{w:g} x {l:g}" for w, l in holes)
        raise WellsError(f"isolated p-wells of unequal size ({sizes} um), so they cannot be "
                         "given to their nets by count")
    if len(holes) != len(wells):
        raise WellsError(f"{len(holes)} isolated p-wells in the layout against {len(wells)} "
                         f"isolated body nets in the netlist ({', '.join(wells) or 'none'})")

    width, length = holes[0]
    lines = ["* Isolated p-well junctions at the drawn sizes (nenlad.wells)"]
    for index, net in enumerate(wells):
        lines.append(f"XJW{index} {net} {nwell} dpwdnw w={width + 2 * RING_UM:.4g}u "
                     f"l={length + 2 * RING_UM:.4g}u")
    for index, (width, length) in enumerate(buried):
        lines.append(f"XJB{index} {nwell} {substrate} ddnwpsub w={width:.4g}u l={length:.4g}u")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nenlad.wells",
        description="Add the kit's dpwdnw and ddnwpsub junctions of every isolated p-well, "
                    "measured from the GDS, to the cell's extracted netlist.",
        epilog="Each isolated p-well goes to one MOS body net other than the substrate. The wells "
               "must be equal in size, as many as those nets, and rectangular, as the nBuLay "
               "must be. Exit status 1 for any of these, and for a missing or unreadable input.")
    parser.add_argument("gds", help="GDS file of the drawn cell")
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("--cell", help="cell name, by default the only top cell of the GDS")
    parser.add_argument("--nwell", required=True, help="net of the n-well rings and nBuLay")
    parser.add_argument("--substrate", default="VSS", help="substrate net (default VSS)")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    args = parser.parse_args(argv)

    if db is None:
        print("wells: error: the klayout Python module is missing (pip install klayout)", file=sys.stderr)
        return 1
    try:
        layout, cell = load(args.gds, args.cell)
        holes, buried = measure(layout, cell)
        lines, end, bodies = read_netlist(args.netlist, cell.name)
        wells = sorted({body for body in bodies if body.lower() != args.substrate.lower()})
        added = junctions(holes, buried, wells, args.nwell, args.substrate)
    except (RulesError, WellsError) as error:
        print(f"wells: error: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines[:end] + added + lines[end:]) + "\n")
    width, length = holes[0]
    print(f"wells: {len(wells)} p-wells of {width:g} x {length:g} um on {args.nwell}, "
          f"{len(buried)} nBuLay to {args.substrate}, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
