# ==============================================================================
# layout_picture.py  picture of the routed calibration engine
# ==============================================================================
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS   = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH    = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
frame = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * frame.height() / frame.width()))
