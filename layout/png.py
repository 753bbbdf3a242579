import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
layers = {(64, 20): "#8fbf8f", (65, 20): "#3c9a3c", (66, 20): "#d04040", (67, 20): "#a070c0",
          (68, 20): "#3070d0", (69, 20): "#d09030", (70, 20): "#30a0a0", (71, 20): "#a0a030",
          (89, 44): "#c07090"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in layers
    if key in layers:
        node.fill_color = node.frame_color = int(layers[key][1:], 16)
        node.dither_pattern = 5
    view.set_layer_properties(iterator, node)
    iterator.next()
view.zoom_fit()
view.save_image(png, 1200, 720)
