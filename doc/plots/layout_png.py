# Draws a GDS cell into a PNG with KLayout's layout view: klayout -zz -r layout_png.py -rd gds=F -rd png=F
import pya

gds_file = gds
png_file = png

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds_file, 0)
view.max_hier()

# one colour a drawing layer, the rest hidden: diffusion, poly, local interconnect, metals, wells
colours = {
    (64, 20): (0xe8f0ff, "nwell"),
    (107, 20): (0xd0d0ff, "deep nwell"),
    (65, 20): (0x40a040, "diffusion"),
    (66, 20): (0xd03030, "poly"),
    (67, 20): (0x9050c0, "li1"),
    (68, 20): (0x3070d0, "met1"),
    (69, 20): (0xd09020, "met2"),
    (70, 20): (0x20a0a0, "met3"),
    (71, 20): (0xa0a020, "met4"),
    (89, 44): (0x808080, "capm"),
}
layout = view.cellview(index).layout()
view.clear_layers()
for info in layout.layer_infos():
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    colour, name = colours[key]
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@%d" % (info.layer, info.datatype, index + 1)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if key in ((64, 20), (107, 20)) else 2
    props.name = name
    view.insert_layer(view.end_layers(), props)

# picture's height from the cell's shape, within sensible bounds
box = layout.top_cell().bbox()
height = int(min(700, max(300, 900 * box.height() / max(box.width(), 1))))
view.zoom_fit()
view.save_image(png_file, 900, height)
