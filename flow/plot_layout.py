#!/usr/bin/env python3
"""Draw the routed fagus_ctrl from the flow's GDS (doc/layout_ctrl.png)."""

import argparse
import pathlib
import sys

import klayout.lay as lay

# the metal layers M1 to M7 (GDS layer, datatype 0) in colours of their own; the front-end
# layers, vias and markers only darken the picture
METALS = {"M1": (19, "#9a9a9a"), "M2": (20, "#3b6fd8"), "M3": (30, "#2ca25f"),
          "M4": (40, "#e6862e"), "M5": (50, "#d7301f"), "M6": (60, "#8856a7"),
          "M7": (70, "#c9a800")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--pixels", type=int, default=560, help="width and height")
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no GDS {gds}", file=sys.stderr)
        return 1

    # load the layout and show each metal filled in its colour, lowest first
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for name, (number, colour) in METALS.items():
        properties = lay.LayerProperties()
        properties.source = f"{number}/0@1"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)
    print(f"plot_layout: wrote {args.png} from {gds.name} "
          f"({layout.top_cell().name}, {layout.top_cell().bbox().width() * layout.dbu:.1f} x "
          f"{layout.top_cell().bbox().height() * layout.dbu:.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
