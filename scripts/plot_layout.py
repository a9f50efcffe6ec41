"""Draws one cell of a GDS file to a PNG with the kit's KLayout layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py CELL GDS PNG [WIDTH]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__.strip())
    cell, gds, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) == 5 else 1000

    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    colours = os.path.join(pdk, "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    if not layout.has_cell(cell):
        sys.exit(f"no cell {cell} in {gds}")
    view.active_cellview().cell = layout.cell(cell)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the cell's aspect ratio at the requested width.
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"{png}: {cell}, {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main()
