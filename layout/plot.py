# =============================================================================
# plot.py                      Layout picture with the kit's colours
# =============================================================================

import os

import pya

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# gds and png are given with klayout's -rd

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, 1200, 900, 0, 0, 0, pya.DBox(), False)
