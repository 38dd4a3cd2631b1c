# Generates doc/layout.png from build/gds/khafil_core.gds (run by `make layout-plot`)
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/khafil_core.gds"
PNG = "doc/layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_box(view.active_cellview().cell.dbbox().enlarged(2, 2))
view.save_image(PNG, 560, 1160)
