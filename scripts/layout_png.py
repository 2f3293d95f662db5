#!/usr/bin/env python3
# =============================================================================
# layout_png.py : plan view of routed logic from a GDS
# =============================================================================
"""Draw the top cell of a GDS in plan view, its routing metals in the PDK's colours.

Usage: layout_png.py GDS LYP OUT.png [--width PIXELS]

It runs under the interpreter that holds the klayout module ($PYTHON_EXE)
and prints the size of the top cell and the colour of every layer drawn.
"""

import argparse
import sys
from pathlib import Path

WIDTH = 1000

# M2 to M7, the routing layers of the ASAP7 flow. M1 holds only the cells'
# own pins and rails and is left out with the front-end layers.
ROUTING = {20: "M2", 30: "M3", 40: "M4", 50: "M5", 60: "M6", 70: "M7"}

# Stipples make the PNG of a routed block about three times larger, so the
# metals are drawn solid.
SOLID = 0


class LayoutError(Exception):
    pass


def draw(gds, lyp, out, width=WIDTH):
    try:
        import klayout.lay as lay
    except ImportError:
        raise LayoutError(f"{sys.executable} has no klayout module") from None
    for path, what in ((gds, "GDS"), (lyp, "layer properties")):
        if not Path(path).is_file():
            raise LayoutError(f"the {what} file {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    top = view.cellview(0).cell
    if top is None:
        raise LayoutError(f"{gds} holds no top cell")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"{gds}: the top cell {top.name} is empty")

    # routing layers only
    drawn = []
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        shown = node.source_layer in ROUTING and node.source_datatype == 0
        node.visible = shown
        if shown:
            node.dither_pattern = SOLID
            drawn.append((ROUTING[node.source_layer], f"{node.source_layer}/0", node.fill_color & 0xFFFFFF))
        iterator.next()
    missing = sorted(set(ROUTING.values()) - {name for name, _, _ in drawn})
    if missing:
        raise LayoutError(f"{lyp} gives no drawing layer for {', '.join(missing)}")

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(out), width, height)
    return top.name, box, sorted(drawn, key=lambda layer: int(layer[1].split("/")[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("lyp")
    parser.add_argument("out")
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args(argv)
    try:
        name, box, drawn = draw(arguments.gds, arguments.lyp, arguments.out, arguments.width)
    except LayoutError as error:
        print(f"layout_png.py: {error}", file=sys.stderr)
        return 1
    print(f"layout_top = {name}")
    print(f"layout_width_um = {box.width():.3f}")
    print(f"layout_height_um = {box.height():.3f}")
    for layer, source, colour in drawn:
        print(f"layer = {layer} {source} #{colour:06x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
