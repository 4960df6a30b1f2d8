# Picture of the wordline core: klayout -zz -rd gds=GDS -rd png=PNG -r layout/sram_wordline_png.py
import pya

# sky130 GDS layer and datatype, fill colour
LAYERS = {
    (64, 20): 0x3050c0,  # nwell
    (65, 20): 0x20a020,  # diff
    (65, 44): 0x20a020,  # tap
    (66, 20): 0xc02020,  # poly
    (67, 20): 0x9090ff,  # li1
    (68, 20): 0x5050b0,  # met1
    (69, 20): 0xe08020,  # met2
    (70, 20): 0xb040b0,  # met3
    (71, 20): 0x30b0b0,  # met4
    (89, 44): 0xe0e030,  # capm
}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    color = LAYERS.get((props.source_layer, props.source_datatype))
    props.visible = color is not None
    if color is not None:
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 420, 960)
