"""Writes doc/commutator_layout.png and doc/comparator_layout.png from the GDS that make layout builds.

Run it with the PDK's Python, which has the klayout module:
    $PYTHON_EXE doc/layout_png.py [CELL ...]
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["commutator", "comparator"]
WIDTH = 900

# GDS layer, datatype and colour, drawn bottom first
LAYERS = [
    (64, 20, 0xC0C0C0),  # nwell
    (65, 20, 0x3CB44B),  # diffusion
    (65, 44, 0x80FF8D),  # tap
    (66, 20, 0xE6194B),  # poly
    (66, 13, 0xFABEBE),  # poly resistor body
    (67, 20, 0x911EB4),  # local interconnect
    (68, 20, 0x4363D8),  # metal1
    (69, 20, 0xF58231),  # metal2
    (70, 20, 0x808000),  # metal3
    (68, 44, 0x008080),  # via1
    (69, 44, 0x508000),  # via2
]


def draw(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.load_layout(os.path.join(ROOT, "build", "layout", f"{cell}.gds"), True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(os.path.join(ROOT, "doc", f"{cell}_layout.png"), WIDTH, height)


def main(cells):
    for cell in cells:
        gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
        if not os.path.exists(gds):
            sys.exit(f"layout_png.py: {gds} is missing, run make layout first")
        draw(cell)


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
