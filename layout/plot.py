# writes doc/layout.png, a plot of build/layout/comparator.gds, with `klayout -zz -r layout/plot.py`
import pya

LAYERS = [
    ("NWell", 31, 0, 0xb0c4de, 1),
    ("Activ", 1, 0, 0x2e8b57, 0),
    ("GatPoly", 5, 0, 0xcc0000, 0),
    ("Metal1", 8, 0, 0x4169e1, 5),
    ("Metal2", 10, 0, 0xdaa520, 5),
    ("Metal3", 30, 0, 0x9932cc, 5),
    ("Metal4", 50, 0, 0x008080, 5),
    ("Metal5", 67, 0, 0x808000, 2),
    ("MIM", 36, 0, 0x8b4513, 3),
    ("TopMetal1", 126, 0, 0xff8c00, 2),
    ("TopMetal2", 134, 0, 0xc71585, 2),
]

view = pya.LayoutView()
view.load_layout("build/layout/comparator.gds", True)
view.clear_layers()
for name, layer, datatype, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/layout.png", 1400, 560, 0, 0, 0, pya.DBox(), False)
