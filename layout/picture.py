import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# Colours for the layers that carry the design; the rest stay hidden
shown = {
    (1, 0): "#4caf50",     # Activ
    (5, 0): "#e53935",     # GatPoly
    (31, 0): "#cfd8dc",    # NWell
    (8, 0): "#1e88e5",     # Metal1
    (10, 0): "#8e24aa",    # Metal2
    (30, 0): "#00897b",    # Metal3
    (50, 0): "#fb8c00",    # Metal4
    (67, 0): "#6d4c41",    # Metal5
    (36, 0): "#fdd835",    # MIM
    (134, 0): "#546e7a",   # TopMetal2
    (128, 0): "#d81b60",   # PolyRes
}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 1
    view.set_layer_properties(layers, node)
    layers.next()

# Height from the cell's aspect, for a 1600 pixel wide picture
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_fit()
view.save_image(png, 1600, round(1600 * box.height() / box.width()) + 20)
