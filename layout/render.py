#!/usr/bin/env python3
# ============================================================================
# render.py   Generates doc/plots/layout_ipfd.png from the drawn GDS
# ============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour
LAYERS = [
    ((31, 0), 0x80C0FF),
    ((1, 0), 0x00A000),
    ((5, 0), 0xD02020),
    ((8, 0), 0x3050FF),
    ((10, 0), 0xE0A000),
    ((30, 0), 0x20C0C0),
    ((50, 0), 0xC040C0),
    ((67, 0), 0x808080),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "ipfd":
        sys.exit(f"render.py: {args.gds} has no single top cell ipfd")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
