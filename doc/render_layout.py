import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# layers drawn in the picture: wells, diffusion, poly, metals, MIM and the resistor body
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def render(gds, png, width, height):
    if not Path(gds).is_file():
        raise SystemExit(f"render_layout: no such GDS {gds}")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("render_layout: PDK_ROOT is not set")
    properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"render_layout: no layer properties {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    if view.cellview(index).layout().top_cell() is None:
        raise SystemExit(f"render_layout: {gds} has no single top cell")
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/render_layout.py",
                                     description="a PNG of a built GDS with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
