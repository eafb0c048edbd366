#!/usr/bin/env python3
# ==============================================================================
# core_png.py : generates doc/core_layout.png from build/gds/core.gds
# ==============================================================================
# Run with the Python that has the klayout module ($PYTHON_EXE).
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "core.gds")
TARGET = os.path.join(ROOT, "doc", "core_layout.png")

# layer, colour, fill pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((64, 20), 0xd8c8a0, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((65, 44), 0x2e7d32, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x8060c0, 5, "li"),
    ((68, 20), 0x3070e0, 5, "met1"),
    ((69, 20), 0xe08020, 5, "met2"),
    ((70, 20), 0x20a0a0, 5, "met3"),
    ((89, 44), 0x404040, 1, "capm"),
    ((71, 20), 0xc040a0, 5, "met4"),
]
WIDTH = 1000


def main():
    parser = argparse.ArgumentParser(description="image of the core layout")
    parser.add_argument("--gds", default=SOURCE)
    parser.add_argument("--out", default=TARGET)
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"core_png.py: {args.gds} is missing, run make core-gds first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer in (68, 69, 70):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/5@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"core_png.py: wrote {os.path.relpath(args.out, ROOT)}")


if __name__ == "__main__":
    main()
