# Layout snapshot
# Run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS] [-rd layers=L/D,...]

import pya

gds = globals().get("gds") or "build/track_hold_20m/gds/track_hold.gds"
png = globals().get("png") or "doc/track_hold_20m_layout.png"
width = int(globals().get("width") or 900)
chosen = globals().get("layers") or ""

COLOURS = {
    (64, 18): 0x8080ff, (64, 20): 0x40c040, (65, 20): 0x00a000, (65, 44): 0x806000,
    (66, 20): 0xff0000, (67, 20): 0xb060ff, (68, 20): 0x0060ff, (68, 44): 0x000000,
    (69, 20): 0xff00ff, (69, 44): 0x404040, (70, 20): 0x00c0c0, (70, 44): 0x606060,
    (71, 20): 0xffa000, (89, 44): 0x808000,
}

# Open the layout
view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
view.max_hier()

# Show the drawing layers
wanted = {tuple(int(v) for v in item.split("/")) for item in chosen.split(",") if item}
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if wanted and key not in wanted:
        continue
    if key not in COLOURS and info.datatype not in (5, 16):
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    colour = COLOURS.get(key, 0x000000)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if key not in ((68, 44), (69, 44), (70, 44)) else 0
    view.insert_layer(view.end_layers(), node)

# Save the picture at the layout's aspect ratio
box = layout.top_cell().dbbox().enlarged(0.5, 0.5)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"snapshot.py: wrote {png} ({width} x {height})")
