# Writes doc/layout.png, a plot of the drawn array: $PYTHON_EXE layout/plot.py build/layout/cdac.gds doc/layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Metal and MIM layers only; the devices' implants and wells hide the routing at this scale.
shown = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 20), (66, 20), (64, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 500)
