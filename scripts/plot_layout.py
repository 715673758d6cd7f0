#!/usr/bin/env python3
# Layout picture of the drawn core

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the drawn core to a PNG with the kit's layer colours")
    parser.add_argument("--gds", default="build/layout/npath_core.gds")
    parser.add_argument("--output", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (args.gds, layers):
        if not os.path.exists(path):
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    # Load the layout with the kit's layer properties and show every level
    print(f"plot_layout: rendering {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # Frame the top cell with a small border and keep its aspect ratio
    cellview = view.active_cellview()
    box = cellview.cell.dbbox().enlarged(10, 10)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.output, args.width, height)
    print(f"plot_layout: wrote {args.output} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
