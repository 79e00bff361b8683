#!/usr/bin/env python3
"""Picture of the routed logic from its GDS: the die outline and the routing metals."""

import pathlib
import sys

import klayout.lay as lay

SIZE = 640

# asap7 GDS numbers, lowest metal first, so the upper layers are drawn over it
LAYERS = [
    ("boundary", 235, "#808080", False),
    ("M1", 19, "#4060c0", True),
    ("M2", 20, "#20a0e0", True),
    ("M3", 30, "#30b030", True),
    ("M4", 40, "#e0a020", True),
    ("M5", 50, "#d04040", True),
    ("M6", 60, "#a040c0", True),
    ("M7", 70, "#404040", True),
]


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py ROUTED.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    if not pathlib.Path(gds).is_file():
        print(f"plot.py: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()

    # solid fill, no hatching, so the picture stays small as a PNG
    for name, number, colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/0@1"
        node.frame_color = int(colour[1:], 16)
        node.fill_color = int(colour[1:], 16)
        node.dither_pattern = 0 if filled else 1
        node.transparent = False
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    print(f"# {png}: {pathlib.Path(png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
