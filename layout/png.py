import os

import pya

view = pya.LayoutView()
view.load_layout("build/dac_array.gds", 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1100
view.save_image("doc/dac_array_layout.png", width, round(width * box.height() / box.width()))
