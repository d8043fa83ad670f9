#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG view of a drawn block
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# Layers shown, bottom to top
LAYERS = [
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (19, 0),   # Via1
    (10, 0),   # Metal2
    (29, 0),   # Via2
    (30, 0),   # Metal3
    (128, 0),  # rhigh body
    (36, 0),   # MIM
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a drawn block as a PNG.")
    parser.add_argument("cell", help="block name, as in layout/CELL.tcl")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/CELL.png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)

    gds = Path(args.gds or ROOT / "build" / "layout" / f"{args.cell}.gds")
    out = Path(args.out or ROOT / "doc" / f"{args.cell}.png")
    if not gds.is_file():
        print(f"plot_layout: {gds} not found, run make layout", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(args.cell)
    if cell is None or cell.bbox().empty():
        print(f"plot_layout: no cell {args.cell} in {gds}", file=sys.stderr)
        return 1

    # Kit colours, only the layers above
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    shown = set(LAYERS)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = round(args.width * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    print(f"plot_layout: {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
