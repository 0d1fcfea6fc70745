#!/usr/bin/env python3
"""Picture of drawn layouts: $PYTHON_EXE layout/plot.py [GDS folder] [PNG] [CELL ...], by default the corner detectors."""

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["p_corner_detector", "n_corner_detector"]
SPACE = 8.0  # um between the cells
TEXT = (0, 0)

# (layer, colour, stipple), bottom first
LAYERS = [((64, 20), 0x8080ff, 0), ((65, 20), 0x00a000, 2), ((65, 44), 0x008080, 2), ((66, 20), 0xe00000, 2),
          ((67, 20), 0x9070c0, 3), ((68, 20), 0x2040ff, 9), ((69, 20), 0xd000d0, 9), ((70, 20), 0x00b0b0, 10),
          ((89, 44), 0x804000, 5), ((71, 20), 0xff8000, 11), (TEXT, 0x000000, 0)]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/corner_detectors.png")
    cells = sys.argv[3:] or CELLS

    # the cells one above the other, each with its name
    layout = db.Layout()
    top = layout.create_cell("plot")
    y = 0.0
    for name in cells:
        part = db.Layout()
        part.read(str(folder / f"{name}.gds"))
        part.clear_layer(part.layer(69, 5))  # port labels would cover the drawing
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
        top.shapes(layout.layer(*TEXT)).insert(db.DText(name, 0, y + 1.5))
        y -= box.height() + SPACE
    combined = Path(tempfile.mkdtemp()) / f"{target.stem}.gds"
    layout.write(str(combined))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    view.load_layout(str(combined), True)
    for (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 5))
    height = max(300, min(900, round(1200 * (box.height() + 7) / (box.width() + 4))))
    view.save_image_with_options(str(target), 1200, height, 0, 0, 0, db.DBox(), False)
    combined.unlink()
    combined.parent.rmdir()
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
