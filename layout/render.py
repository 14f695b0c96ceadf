# Usage: $PYTHON_EXE layout/render.py build/layout/CELL.gds doc/CELL_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 600

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# A cell much wider than high, such as the bias mirrors' single row, is drawn
# twice as wide and no higher than its own proportions need.
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
width, height = WIDTH, HEIGHT
if box.width() > 2 * box.height():
    width = 2 * WIDTH
    height = max(120, min(HEIGHT, int(1.2 * width * box.height() / box.width())))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, properties, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
