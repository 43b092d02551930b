"""Render a GDS cell to a PNG with KLayout's layout view."""

import argparse
import os
import struct
import zlib

import klayout.lay as lay

# layer, datatype, colour, stipple (0 solid, 1 hollow, 2 dense dots, 5 diagonal); drawn in this order
LAYERS = [
    (31, 0, 0xc8d8ff, 0), (1, 0, 0x30b030, 0), (5, 0, 0xd02020, 0), (128, 0, 0x902020, 0),
    (8, 0, 0x2060ff, 5), (10, 0, 0xc040c0, 5), (30, 0, 0x00a0a0, 0), (50, 0, 0x707000, 0),
    (36, 0, 0xf0a040, 2), (126, 0, 0x806040, 1),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    cell = view.active_cellview().layout().cell(args.cell)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    box = cell.dbbox().enlarged(2, 2)
    height = round(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)
    note(args.png, f"Made by layout/plot_layout.py from {args.gds}, cell {args.cell}")


def note(path, text):
    """Put a tEXt comment after the PNG's header chunk."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    main()
