# =============================================================================
# heal_caps_png.py : picture of a drawn block
# =============================================================================
# $(PYTHON_EXE) layout/heal_caps_png.py GDS PNG  (make layout-png)
# Active, poly, NWell, Metal1 to Metal5, TopMetal1 and 2 and MIM in the
# kit's colours; labels a 36th of the picture, at most 6 um.

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
shown = {(36, 0), (50, 0), (67, 0), (126, 0), (134, 0), (67, 25), (126, 25),
         (1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (8, 25), (10, 25)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().layout().top_cell().dbbox()
view.set_config("default-text-size", str(min(6.0, max(box.width(), box.height()) / 36)))
view.set_config("text-lazy-rendering", "false")
view.zoom_fit()
view.save_image(png, 800, 800)
