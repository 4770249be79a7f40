#!/usr/bin/env python3
"""Pictures of the drawn core and of one pixel tile"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

CORE_PIXELS_PER_UM = 4
TILE_PIXELS_PER_UM = 24
MARGIN_UM = 0.5


def view_of(layout):
    """A view of a layout with the kit's layer colours on white."""
    view = lay.LayoutView()
    view.show_layout(layout, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def save(view, box, scale, png):
    """Save a window of the view as a PNG at scale pixels per um."""
    box = box.enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    view.save_image(png, width, height)
    print(f"core_image: wrote {png} ({width} x {height})", file=sys.stderr)


def main(argv):
    if len(argv) != 4:
        print("usage: core_image.py CORE.gds CORE.png TILE.png", file=sys.stderr)
        return 2
    gds, core_png, tile_png = argv[1:]
    if not os.path.isfile(gds):
        print(f"core_image: no layout at {gds}", file=sys.stderr)
        return 1
    print(f"core_image: drawing {gds}", file=sys.stderr)

    layout = db.Layout()
    layout.read(gds)
    core = layout.cell("core")
    if core is None:
        print(f"core_image: {gds} has no cell core", file=sys.stderr)
        return 1
    tiles = [instance for instance in core.each_inst() if instance.cell.name == "pixel"]
    if not tiles:
        print(f"core_image: the core in {gds} has no pixel tile", file=sys.stderr)
        return 1

    # Whole core on its side, the column source at the left
    turned = layout.create_cell("core_turned")
    turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    view = view_of(layout)
    view.select_cell(turned.cell_index(), 0)
    save(view, turned.dbbox(), CORE_PIXELS_PER_UM, core_png)

    # Lowest pixel tile
    view.select_cell(core.cell_index(), 0)
    lowest = min(tiles, key=lambda instance: instance.dbbox().bottom)
    save(view, lowest.dbbox(), TILE_PIXELS_PER_UM, tile_png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
