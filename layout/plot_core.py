# Generates doc/dac_core.png from build/core/dac_core.gds; run from the project root: klayout -zz -r layout/plot_core.py
import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout("build/core/dac_core.gds", True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()

# the well and the implants hide everything under them
hidden = {(31, 0), (14, 0), (7, 0), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/dac_core.png", 900, 900)
