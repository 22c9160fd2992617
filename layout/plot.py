import pya

# draws the GDS into a PNG; `make layout-plot` makes doc/plots/ring_layout.png with it
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

# thermal markers, device texts, substrate markers and buried n layer hide the wiring
item = view.begin_layers()
while not item.at_end():
    properties = item.current()
    if properties.source_layer in (32, 40, 51, 63):
        properties.visible = False
        view.set_layer_properties(item, properties)
    item.next()
view.max_hier()
view.zoom_fit()
view.save_image(output, int(width), int(height))
