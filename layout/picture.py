# Run with KLayout: klayout -zz -rd gds=build/gds/lpf_bias_core.gds -rd png=doc/lpf_bias_core.png -r layout/picture.py
import os

import pya

gds = globals().get("gds", "build/gds/lpf_bias_core.gds")
png = globals().get("png", "doc/lpf_bias_core.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The implant and marker layers cover the devices, so only diffusion, poly, wells, metals and the MIM are shown.
shown = {(1, 0), (5, 0), (31, 0), (32, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties_node = layer.current()
    properties_node.visible = (properties_node.source_layer, properties_node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image_with_options(png, 1200, 900, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
