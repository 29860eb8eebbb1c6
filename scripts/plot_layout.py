#!/usr/bin/env python3
"""Draw a layout as a PNG."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
LIMIT_BYTES = 200_000

# name, GDS layer, fill colour, dither pattern
LAYERS = (
    ("Metal5", (67, 0), 0x9ec5e8, 0),
    ("Metal4", (50, 0), 0xe0a030, 0),
    ("Metal3", (30, 0), 0x30a050, 0),
    ("TopMetal1", (126, 0), 0xd06060, 5),
    ("TopVia1", (125, 0), 0x202020, 0),
)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT_GDS OUTPUT_PNG", file=sys.stderr)
        return 2
    source, output = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"plot_layout: no layout at {source}", file=sys.stderr)
        return 1

    # load the top cell and show the wiring layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), False)
    style = {f"{layer}/{datatype}@1": (colour, pattern) for _, (layer, datatype), colour, pattern in LAYERS}
    node = view.begin_layers()
    while not node.at_end():
        shown = node.current().source in style
        node.current().visible = shown
        if shown:
            colour, pattern = style[node.current().source]
            node.current().fill_color = 0xFF000000 | colour
            node.current().frame_color = 0xFF000000 | colour
            node.current().dither_pattern = pattern
        node.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    print(f"plot_layout: {source}, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)

    # save and check the size
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), WIDTH_PX, height_px, 0, 0, 0, db.DBox(), False)
    size = output.stat().st_size
    print(f"plot_layout: wrote {output}, {WIDTH_PX} x {height_px} px, {size} bytes", file=sys.stderr)
    if size > LIMIT_BYTES:
        print(f"plot_layout: {output} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
