# Picture of the drawn core: klayout -zz -r layout/plot_core.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "manrail_core.gds")
png = os.path.join(root, "doc", "img", "layout_core.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the implant and marker layers, which only cover the devices
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (70, 16)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 1400, 1200)
print("wrote", png)
