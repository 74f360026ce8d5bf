# Layout picture of the assembled DAC or a drawn leaf

import pya

SOURCE = globals().get("gds", "build/gds/kirtrim.gds")
OUTPUT = globals().get("png", "doc/kirtrim_layout.png")
WIDTH = int(globals().get("width", 1000))

# Layers drawn, bottom first: (layer, name, colour, stipple)
LAYERS = [((31, 0), "NWell", 0xe0e0e0, 0), ((1, 0), "Activ", 0x30a030, 0), ((14, 0), "pSD", 0xc8b400, 1), ((5, 0), "GatPoly", 0xf08080, 2),
          ((8, 0), "Metal1", 0x2040ff, 0), ((10, 0), "Metal2", 0xb000b0, 9), ((30, 0), "Metal3", 0xff8000, 0),
          ((50, 0), "Metal4", 0x00b0c0, 0), ((67, 0), "Metal5", 0x606060, 0),
          ((36, 0), "MIM", 0x000000, 5), ((126, 0), "TopMetal1", 0x804000, 14)]

# Load the layout and replace the kit's layer list with the layers above
view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.clear_layers()
for (layer, datatype), name, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Write the picture at the layout's aspect ratio
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(OUTPUT, WIDTH, height, 1, 1, 0, box.enlarged(1.0, 1.0), False)
print(f"wrote {OUTPUT}: {WIDTH} x {height} pixels of {SOURCE}")
