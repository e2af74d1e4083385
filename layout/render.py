import sys

import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

# LAYERS
# nwell, diff, poly, li1, met1, met2, met3, hvi
colours = {(64, 20): 0xc0e0c0, (65, 20): 0x40a040, (66, 20): 0xd03030, (67, 20): 0x6060ff,
           (68, 20): 0x00a0ff, (69, 20): 0xff60c0, (70, 20): 0xffa000, (75, 20): 0xffff80}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
view.zoom_fit()

entry = view.begin_layers()
while not entry.at_end():
    props = entry.current().dup()
    colour = colours.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
    view.set_layer_properties(entry, props)
    entry.next()

# OUTPUT
bbox = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, width, max(100, int(width * bbox.height() / bbox.width())))
