#!/usr/bin/env python3
"""Picture of a drawn slice cell"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with their colours
SHOWN = [
    ("nwell", (64, 20), 0xd0d0ff), ("diff", (65, 20), 0x40a040), ("tap", (65, 44), 0x208020),
    ("poly", (66, 20), 0xd04040), ("li", (67, 20), 0x9060c0), ("met1", (68, 20), 0x4080ff),
    ("met2", (69, 20), 0xe0a000), ("met3", (70, 20), 0x40c0c0), ("capm", (89, 44), 0xff60ff),
    ("met4", (71, 20), 0x806040),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"wf_slice_png: no layout {args.gds}")

    # Load the cell and show its layers
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.max_hier()
    for name, (layer, datatype), colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in ("nwell", "met3", "met4") else 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Save at the cell's own aspect
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    view.save_image(args.png, args.width, height)
    print(f"wf_slice_png: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
