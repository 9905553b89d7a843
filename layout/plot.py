# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Lower layers and markers would hide the wiring at this scale, so only wells, diffusion, poly
# and the metals are drawn.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = None
    if node.layer_index() >= 0:
        info = view.cellview(0).layout().get_info(node.layer_index())
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = 1000
width = int(height * box.width() / box.height())
view.save_image(png, width, height)
