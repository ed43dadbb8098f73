import os

import pya

KIT = os.environ.get("KLAYOUT_PATH", os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")).split(":")[0]
HIDDEN = {40, 44, 51, 63}  # substrate marks, thick oxide, heat marks, device names

folder = os.environ.get("GDS_DIR", "build/layout")
out = os.environ.get("PNG_DIR", "doc")
for name in os.environ.get("CELLS", "misca_capsw misca_ota").split():
    view = pya.LayoutView()
    view.load_layout(f"{folder}/{name}.gds", False)
    view.load_layer_props(f"{KIT}/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    for layer in view.each_layer():
        if layer.source_layer in HIDDEN or layer.source_datatype != 0:
            layer.visible = False
    view.zoom_fit()
    view.save_image(f"{out}/{name}.png", 900, 700)
    print(f"{out}/{name}.png", os.path.getsize(f"{out}/{name}.png"))
