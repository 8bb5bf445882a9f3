# Layout plot: klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot.py
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# width follows the cell's aspect, height fixed
box = view.active_cellview().cell.dbbox()
height = 500
width = min(2400, int(height * box.width() / box.height()) + 40)
view.save_image(png, width, height)
