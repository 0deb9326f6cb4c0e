# Draws doc/ota_layout.png from the built GDS with KLayout's renderer and the kit's layer colours
# (the kit's text, heat and substrate marker layers hidden). Run by `make layout-png`:
#   klayout -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r doc/plot_layout.py
import os

import pya

gds = globals().get("gds", "build/layout/ota.gds")
png = globals().get("png", "doc/ota_layout.png")
HEIGHT = 1000   # pixels; the width follows the layout's aspect
HIDDEN = {(63, 0), (51, 0), (40, 0)}   # TEXT, HeatTrans, Substrate markers of the PCells

if not os.path.exists(gds):
    raise SystemExit(f"plot_layout.py: {gds} is missing: run make layout first")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0)
width = int(HEIGHT * box.width() / box.height())
view.resize(width, HEIGHT)
view.zoom_box(box)
view.save_image(png, width, HEIGHT)
print(f"plot_layout.py: wrote {png}")
