# =============================================================================
# heal_caps_png.py : picture of the drawn capacitor trio
# =============================================================================
# $(PYTHON_EXE) layout/heal_caps_png.py GDS PNG  (make layout-png)
# Metal4 to TopMetal2 and MIM in the kit's colours; labels shown.

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
shown = {(36, 0), (50, 0), (67, 0), (126, 0), (134, 0), (67, 25), (126, 25)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.set_config("text-lazy-rendering", "false")
view.zoom_fit()
view.save_image(png, 800, 800)
