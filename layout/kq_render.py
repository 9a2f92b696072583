# kq_core layout picture
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

# layer colours, drawn from the substrate up
layers = [
    ((31, 0), 0x80a0ff, "NWell"), ((1, 0), 0x00c000, "Activ"), ((5, 0), 0xd00000, "GatPoly"),
    ((8, 0), 0x0000ff, "Metal1"), ((10, 0), 0xff00ff, "Metal2"), ((30, 0), 0x00c0c0, "Metal3"),
    ((50, 0), 0xc08000, "Metal4"), ((67, 0), 0x808080, "Metal5"), ((36, 0), 0x404040, "MIM"),
    ((126, 0), 0xffc000, "TopMetal1"), ((134, 0), 0x60c060, "TopMetal2"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (126, 134, 67) else 1
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.cellview(index).layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
