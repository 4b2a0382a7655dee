"""Draws a GDS to a PNG with KLayout, for the datasheet."""
import sys

import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
cell = view.active_cellview().cell
box = cell.dbbox()
height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
