"""ctrl layout plot: the routed coltrim_ctrl (6_final.gds) to doc/ctrl_layout.png (KLayout)."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer: colour (drawn layers only, top metal last so it stays visible)
COLOURS = [((64, 20), 0xc8e6c9), ((65, 20), 0x66bb6a), ((66, 20), 0xe53935), ((67, 20), 0xab47bc),
           ((68, 20), 0x1e88e5), ((69, 20), 0xfb8c00), ((70, 20), 0x26a69a), ((71, 20), 0xfdd835)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(0).layout()
for (layer, datatype), colour in COLOURS:
    if layout.find_layer(layer, datatype) is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if (layer, datatype) == (64, 20) else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 600, 600)
box = layout.top_cell().bbox()
print(f"{png}: ctrl {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")
