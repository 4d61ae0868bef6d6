#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  picture of a drawn cell from its GDS
# ---------------------------------------------------------------------------
"""Usage: plot.py LAYOUT.gds PICTURE.png  (Python with the klayout module)"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400

# Layers drawn, bottom up (GDS layer, datatype): colour
SHOWN = {
    (65, 20): 0x2e9e3e,   # diffusion
    (65, 44): 0x7a5c00,   # tap
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x9a6fd0,   # li
    (68, 20): 0x2060e0,   # met1
    (69, 20): 0xe08a00,   # met2
    (70, 20): 0x10a0a0,   # met3
    (71, 20): 0xc030a0,   # met4
}


def stamp(png, text):
    """Add a tEXt comment after the PNG header chunk."""
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    header_end = 8 + 8 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot: no layout {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # Only the layers that show the devices and their wiring
    layout = view.active_cellview().layout()
    view.clear_layers()
    for (number, datatype), colour in SHOWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, db.DBox(), False)
    stamp(png, f"made by layout/plot.py from {gds}, {box.width():.2f} x {box.height():.2f} um")
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
