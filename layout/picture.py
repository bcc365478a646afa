# tonslope core picture
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tonslope_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tonslope_core.png"
width = 480

# Colours for the drawn layers: (layer, datatype), fill. The well and
# TopMetal1 are hatched, so that what lies under them shows.
colours = {
    (1, 0): 0x40c040,    # Activ
    (5, 0): 0xd02020,    # GatPoly
    (31, 0): 0xa0a0ff,   # NWell
    (8, 0): 0x4060ff,    # Metal1
    (10, 0): 0xc08000,   # Metal2
    (30, 0): 0x00b0b0,   # Metal3
    (50, 0): 0xb000b0,   # Metal4
    (67, 0): 0x808000,   # Metal5
    (36, 0): 0xff8080,   # MIM
    (126, 0): 0x606060,  # TopMetal1
}
hatched = {(31, 0), (126, 0)}

# Load the layout and draw the listed layers
print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layout = view.active_cellview().layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if (layer, datatype) in hatched else 1
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# Keep the aspect ratio of the cell
box = layout.top_cell().dbbox()
height = max(100, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} pixels")
