"""Layout plot (the core; the routed ctrl from flow/run.sh)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "core_layout.png")
name = sys.argv[3] if len(sys.argv) > 3 else "core"
width, height = (int(sys.argv[4]), int(sys.argv[5])) if len(sys.argv) > 5 else (520, 1040)

# layer: colour (drawn layers only, top metal last so it stays visible)
COLOURS = [((64, 20), 0xc8e6c9), ((65, 20), 0x66bb6a), ((66, 20), 0xe53935), ((67, 20), 0xab47bc),
           ((68, 20), 0x1e88e5), ((69, 20), 0xfb8c00), ((70, 20), 0x26a69a), ((89, 44), 0x8d6e63),
           ((71, 20), 0xfdd835)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(0).layout()
for (layer, datatype), colour in COLOURS:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if (layer, datatype) == (64, 20) else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, width, height)
box = layout.top_cell().bbox()
print(f"{png}: {name} {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")
