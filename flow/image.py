# Picture of the routed logic for the documentation, from the flow bench's GDS:
# $PYTHON_EXE flow/image.py GDS PNG
import sys

import klayout.lay as lay

# li, met1 to met5 of the cells and the router, and the power grid on met4 and met5
colors = {(67, 20): 0xab47bc, (68, 20): 0x42a5f5, (69, 20): 0xef5350, (70, 20): 0x66bb6a,
          (71, 20): 0xffa726, (72, 20): 0x8d6e63}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    info = view.cellview(props.cellview()).layout().get_info(props.layer_index())
    key = (info.layer, info.datatype)
    props.visible = key in colors
    if props.visible:
        props.fill_color = props.frame_color = colors[key]
        props.dither_pattern = 0 if key == (67, 20) else 1
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(sys.argv[2], 520, 520)
