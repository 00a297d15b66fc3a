"""Draw a GDS as a PNG, one colour a layer: render.py IN.gds OUT.png [width_px] [x1 y1 x2 y2]

doc/int1_layout.png is made with: render.py build/layout/int1.gds doc/int1_layout.png 800
"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)

# kit layers: (layer, datatype) -> colour
colours = {
    (1, 0): "#2e8b57", (5, 0): "#c8102e", (6, 0): "#000000", (31, 0): "#b0d0b0",
    (8, 0): "#1f77b4", (19, 0): "#000000", (10, 0): "#e377c2", (29, 0): "#000000",
    (30, 0): "#17becf", (49, 0): "#000000", (50, 0): "#9467bd", (66, 0): "#000000",
    (67, 0): "#bcbd22", (125, 0): "#000000", (126, 0): "#ff7f0e", (133, 0): "#000000",
    (134, 0): "#8c564b", (36, 0): "#d62728",
}
layout = view.cellview(0).layout()
view.clear_layers()
for li in layout.layer_indexes():
    info = layout.get_info(li)
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = int(colours[key][1:], 16)
    props.frame_color = int(colours[key][1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

view.max_hier()
if len(sys.argv) > 7:
    x1, y1, x2, y2 = map(float, sys.argv[4:8])
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
box = view.box()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, min(height, 4000))
