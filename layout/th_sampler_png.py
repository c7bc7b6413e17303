# ------------------------------------------------------------------------
# th_sampler_png.py    picture of the built layout for the datasheet
# ------------------------------------------------------------------------

import sys

import pya

# KLayout passes gds and png with -rd
try:
    source, target = gds, png
except NameError:
    sys.exit("usage: klayout -zz -r layout/th_sampler_png.py -rd gds=FILE -rd png=FILE")

LAYERS = [
    ("64/20", "#6a9fd8", "nwell"),
    ("65/20", "#3fb24a", "diff"),
    ("66/20", "#d23b3b", "poly"),
    ("67/20", "#a05ad2", "li"),
    ("68/20", "#4a72d8", "met1"),
    ("69/20", "#d88a2e", "met2"),
    ("70/20", "#2eb8b0", "met3"),
    ("71/20", "#b8b02e", "met4"),
    ("89/44", "#8a5a2e", "capm"),
]

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for source_layer, colour, name in LAYERS:
    layer, datatype = source_layer.split("/")
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
if not view.save_image(target, 1200, 640):
    sys.exit(f"could not write {target}")
