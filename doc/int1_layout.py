# int1 layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/int1_layout.png"

# Colours for the drawn layers (GDS layer, datatype)
colours = {
    (64, 20): 0xd0d0a0,  # nwell
    (65, 20): 0x40a040,  # diffusion
    (66, 20): 0xc03030,  # poly
    (67, 20): 0x8060c0,  # li
    (68, 20): 0x3070e0,  # metal1
    (69, 20): 0xe08020,  # metal2
    (70, 20): 0x20a0a0,  # metal3
    (89, 44): 0x606060,  # mim top plate
    (71, 20): 0xc040a0,  # metal4
}

print(f"int1_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image_with_options(png, 1100, 900, 0, 0, 0, db.DBox(), False)
print(f"int1_layout: wrote {png} ({os.path.getsize(png)} bytes)")
