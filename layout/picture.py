import pya

# run as klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png -rd width=W -rd height=H
colours = {
    (64, 20): 0x8080ff, (65, 20): 0x00a000, (65, 44): 0x40c040, (66, 20): 0xd00000, (67, 20): 0xa0a0a0,
    (68, 20): 0x3060ff, (69, 20): 0xd060d0, (70, 20): 0x20b0b0, (71, 20): 0xe0a020, (72, 20): 0x806040,
    (89, 44): 0x905020, (86, 20): 0xffb0b0,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    colour = colours.get((node.source_layer, node.source_datatype))
    node.visible = colour is not None
    if colour is not None:
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
    view.set_layer_properties(layers, node)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, int(width), int(height))
