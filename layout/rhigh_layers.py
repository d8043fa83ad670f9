#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rhigh_layers.py  Adds nSD and EXTBlock over every rhigh
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

MARKER   = (128, 0)   # rhigh body marker
GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18
EXTB_GAP = 0.31       # EXTB.b, closed between neighbouring segments


def rhigh_bodies(layout, cell):
    """The cell's own rhigh bodies: each marker with the poly ends it touches."""
    marker = layout.find_layer(*MARKER)
    if marker is None or cell.shapes(marker).is_empty():
        return db.Region()
    markers = db.Region(cell.shapes(marker))
    poly = layout.find_layer(*GATPOLY)
    if poly is not None:
        markers += db.Region(cell.shapes(poly)).interacting(markers)
    return markers.merged()


def add_layers(path):
    layout = db.Layout()
    layout.read(str(path))
    grow = round(GROW_UM / layout.dbu)

    changed = 0
    for cell in layout.each_cell():
        bodies = rhigh_bodies(layout, cell)
        if bodies.is_empty():
            continue
        cover = bodies.sized(grow)
        for info in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*info)).insert(cover)
        changed += 1

    # Segments placed side by side leave EXTBlock gaps under EXTB.b, so each
    # top cell fills them over its whole tree
    if changed:
        extblock = layout.layer(*EXTBLOCK)
        close = round(EXTB_GAP / 2 / layout.dbu) + 1
        for top in layout.top_cells():
            cover = db.Region(top.begin_shapes_rec(extblock)).merged()
            gaps = cover.sized(close).sized(-close) - cover
            top.shapes(extblock).insert(gaps)

    # A GDS without rhigh is left as Magic wrote it
    if changed:
        layout.write(str(path))
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add nSD and EXTBlock over rhigh bodies, in place.")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    for path in args.gds:
        if not path.is_file():
            print(f"rhigh_layers: {path} not found", file=sys.stderr)
            return 1
        try:
            changed = add_layers(path)
        except RuntimeError as error:
            print(f"rhigh_layers: {path}: {error}", file=sys.stderr)
            return 1
        print(f"rhigh_layers: {path}: {changed} cells with rhigh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
