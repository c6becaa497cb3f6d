#!/usr/bin/env python3
"""Write a PNG picture of one cell of a GDS file, without a display."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implants, markers and pin/label purposes only cover the picture, so they are hidden.
HIDDEN = {(93, 44), (94, 20), (95, 20), (235, 4), (81, 4), (81, 23), (81, 2), (67, 5), (68, 5),
          (69, 5), (70, 5), (71, 5), (67, 16), (68, 16), (69, 16), (70, 16), (71, 16)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800, help="pixels (default 800)")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(arguments.gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(arguments.cell):
        sys.exit(f"{arguments.gds} has no cell {arguments.cell}")
    view.select_cell(layout.cell(arguments.cell).cell_index(), index)

    # the kit's colours where the file loads, KLayout's own otherwise
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.add_missing_layers()
    else:
        print(f"no {LAYER_PROPERTIES}, default colours", file=sys.stderr)
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        if source in HIDDEN:
            layer.visible = False

    view.max_hier()
    view.zoom_fit()
    box = layout.cell(arguments.cell).dbbox()
    height = max(1, round(arguments.width * box.height() / max(box.width(), 1e-3)))
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"{arguments.png}: {arguments.width} x {height} px, {arguments.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
