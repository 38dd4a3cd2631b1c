# Generates doc/layout.png of the whole filter and doc/layout_core.png of one core from build/gds
# (run by `make layout-plot`)
import os

import klayout.lay as lay

PLOTS = [("build/gds/khafil_lpf_cal.gds", "doc/layout.png", 1400, 800,
          {(1, 0), (5, 0), (8, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0)}),
         ("build/gds/khafil_core.gds", "doc/layout_core.png", 560, 1160,
          {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)})]

for gds, png, width, height, shown in PLOTS:
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(2, 2))
    view.save_image(png, width, height)
