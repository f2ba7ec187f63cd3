# Picture of a layout: klayout -zz -rd gds=GDS -rd png=PNG [-rd size=WIDTHxHEIGHT] -r layout/render.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# PCell text, heat and substrate markers and nBuLay hide the devices at this size
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in (63, 51, 40, 32):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
width, height = (int(side) for side in globals().get("size", "480x800").split("x"))
view.save_image(png, width, height)
