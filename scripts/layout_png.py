"""Draw docs/pga_foa_layout.png from build/layout/pga_foa.gds with KLayout's own layer colours.

This script generated docs/pga_foa_layout.png: $PYTHON_EXE scripts/layout_png.py [GDS] [PNG] [WIDTH]
"""

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_foa.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/pga_foa_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# the layers worth seeing, bottom up: (layer, datatype, colour, dither pattern)
SHOWN = [(31, 0, 0xB0B0B0, 1), (1, 0, 0x00C000, 2), (14, 0, 0xC0A000, 3), (5, 0, 0xD00000, 2), (128, 0, 0xFF8000, 1),
         (8, 0, 0x0060FF, 3), (10, 0, 0xA000A0, 4), (30, 0, 0x00A0A0, 5), (50, 0, 0x808000, 6), (67, 0, 0x606060, 7),
         (36, 0, 0xFF4040, 8), (126, 0, 0xE0C000, 9)]

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for number, datatype, colour, dither in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.box()
view.save_image(png, width, round(width * box.height() / box.width()))
print(f"wrote {png}")
