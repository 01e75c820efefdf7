"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    parser.add_argument("--height", type=int, default=1000, help="pixels; the width follows the cell")
    parser.add_argument("--max-bytes", type=int, default=200_000)
    args = parser.parse_args()

    # check the inputs
    for path in (args.gds, args.layers):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            sys.exit(f"layout_png: missing or empty {path}")
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: expected one top cell in {args.gds}, found {len(tops)}")

    # draw every level with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    width = max(200, round(args.height * box.width() / box.height()))
    print(f"layout_png: {tops[0].name}, {box.width():.1f} x {box.height():.1f} um")
    view.save_image(args.png, width, args.height)

    # keep the picture small enough to commit
    size = os.path.getsize(args.png)
    print(f"layout_png: wrote {args.png}, {size} bytes")
    if size > args.max_bytes:
        os.remove(args.png)
        sys.exit(f"layout_png: {args.png} is {size} bytes, over {args.max_bytes}")


if __name__ == "__main__":
    main()
