# Picture of a drawn or routed block for the documentation:
# $PYTHON_EXE layout/image.py osc|logic GDS PNG
import sys

import klayout.lay as lay

# osc: nwell, diffusion, poly, li, met1 to met4 and MIM, the last three hatched
# logic: li, met1 to met5, all hatched but li
STYLES = {
    "osc": ({(64, 20): 0xc8e6c9, (65, 20): 0x66bb6a, (66, 20): 0xef5350, (67, 20): 0xab47bc,
             (68, 20): 0x42a5f5, (69, 20): 0xffa726, (70, 20): 0x8d6e63, (71, 20): 0x26c6da,
             (89, 44): 0x9e9e9e}, {(70, 20), (71, 20), (89, 44)}, (900, 1300)),
    "logic": ({(67, 20): 0xab47bc, (68, 20): 0x42a5f5, (69, 20): 0xef5350, (70, 20): 0x66bb6a,
               (71, 20): 0xffa726, (72, 20): 0x8d6e63},
              {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}, (520, 520)),
}

if len(sys.argv) != 4 or sys.argv[1] not in STYLES:
    sys.exit("usage: layout/image.py osc|logic GDS PNG")
colors, hatched, size = STYLES[sys.argv[1]]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[2], True)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    info = view.cellview(props.cellview()).layout().get_info(props.layer_index())
    key = (info.layer, info.datatype)
    props.visible = key in colors
    if props.visible:
        props.fill_color = props.frame_color = colors[key]
        props.dither_pattern = 1 if key in hatched else 0
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(sys.argv[3], *size)
