import pya

# layer, colour, stipple (0 solid, 1 hollow), drawn bottom up
LAYERS = [
    ((64, 18), 0x4040c0, 1),   # deep n-well
    ((64, 20), 0x3060ff, 1),   # n-well
    ((65, 20), 0x20a020, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x9060c0, 0),   # local interconnect
    ((68, 20), 0x2080d0, 0),   # metal 1
    ((69, 20), 0xe0a000, 0),   # metal 2
    ((70, 20), 0x00b0b0, 0),   # metal 3
    ((89, 44), 0x606060, 1),   # MIM
    ((71, 20), 0xc040a0, 0),   # metal 4
]

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/core_layout.png", 1200, 900)
