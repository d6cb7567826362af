#!/usr/bin/env python3
"""Render a drawn cell of build/gds to a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers only, pins and labels left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=220)
    parser.add_argument("--turn", action="store_true", help="turn a column on its side")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if args.turn:
        turned = layout.create_cell(top.name + "_turned")
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
        top = turned

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
