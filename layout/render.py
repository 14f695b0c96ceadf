# Usage: $PYTHON_EXE layout/render.py build/layout/CELL.gds doc/CELL_layout.png
import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 600

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, properties, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
