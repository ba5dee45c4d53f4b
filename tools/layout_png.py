"""Render a GDS to a PNG with the kit's layer colours.

Run through KLayout: klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd cell=NAME] [-rd width=PIXELS]
"""
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
cell = globals().get("cell")
width = int(globals().get("width", "1200"))
if not gds or not png:
    sys.exit("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no such file {gds}")

lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
layout = view.cellview(0).layout()
if cell:
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
else:
    top = view.cellview(0).cell
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = top.dbbox()
height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
print(f"layout_png: {png} ({width} x {height}) from {gds}, cell {top.name}, {box.width():.1f} x {box.height():.1f} um")
