"""Draw a cell's GDS to a PNG in the kit's layer colours with KLayout's Python module.

usage: $PYTHON_EXE doc/plots/layout.py build/gds/CELL.gds doc/plots/CELL_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# the longer side 800 pixels, with a margin
box = view.cellview(0).layout().top_cell().dbbox()
scale = 760 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)
