#!/usr/bin/env python3
import argparse
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

# LAYERS
# Drawing layers only, so the implants and contact cuts do not hide the wiring.
LAYERS = [
    ("nwell", 64, 20, "#c0c0c0"),
    ("diff", 65, 20, "#3cb44b"),
    ("tap", 65, 44, "#ffe119"),
    ("poly", 66, 20, "#e6194b"),
    ("li1", 67, 20, "#911eb4"),
    ("met1", 68, 20, "#4363d8"),
    ("via1", 68, 44, "#000075"),
    ("met2", 69, 20, "#f58231"),
    ("via2", 69, 44, "#9a6324"),
    ("met3", 70, 20, "#808000"),
    ("label", 69, 5, "#000000"),
]


def add_comment(path, text):
    """Add a tEXt chunk ahead of IEND, so the picture names its generator."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser(description="Picture of a drawn cell for the docs. "
                                     "make layout-plot writes doc/commutator_layout.png and doc/comparator_layout.png with it.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    frame = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(args.width * frame.height() / frame.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5 if name in ("nwell", "diff", "tap") else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.resize(args.width, height)
    view.zoom_box(frame)
    view.save_image(args.png, args.width, height)
    add_comment(args.png, f"drawn by layout/plot_layout.py from {args.gds}")


if __name__ == "__main__":
    main()
