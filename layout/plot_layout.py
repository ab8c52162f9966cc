# Writes doc/nanoamp_core_layout.png from build/layout/nanoamp_core.gds
import os
import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/nanoamp_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/nanoamp_core_layout.png")
layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 620)
