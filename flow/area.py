#!/usr/bin/env python3
"""Die area of a routed GDS: the box of its top cell's boundary layer (235/0), in um^2."""

import sys

import klayout.db as db

BOUNDARY = (235, 0)


def die_area(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    layer = layout.find_layer(*BOUNDARY)
    if layer is None:
        raise ValueError(f"{path} has no boundary layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = tops[0].dbbox_per_layer(layer)
    if box.empty() or box.area() <= 0:
        raise ValueError(f"{path}: the boundary layer of {tops[0].name} is empty")
    return box.width() * box.height(), tops[0].name


def main():
    if len(sys.argv) != 2:
        print("usage: area.py ROUTED.gds", file=sys.stderr)
        return 2
    try:
        area, top = die_area(sys.argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    print(f"# {top}: die box on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    print(f"die_area_um2 = {area:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
