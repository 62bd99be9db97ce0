"""Picture of the drawn biquad 2 for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biquad2.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/biquad2_layout.png"

# layer, colour, fill pattern (KLayout's dither index)
LAYERS = [
    ((31, 0), 0xB0D0B0, 1),    # NWell
    ((1, 0), 0x40A040, 0),     # Activ
    ((5, 0), 0xD04040, 0),     # GatPoly
    ((128, 0), 0xE08080, 0),   # PolyRes
    ((8, 0), 0x4060E0, 5),     # Metal1
    ((10, 0), 0xE0A020, 5),    # Metal2
    ((30, 0), 0x20B0B0, 5),    # Metal3
    ((50, 0), 0xA040C0, 5),    # Metal4
    ((67, 0), 0x808080, 9),    # Metal5
    ((36, 0), 0xC08040, 9),    # MIM
    ((126, 0), 0xE06080, 9),   # TopMetal1
    ((134, 0), 0x6080E0, 9),   # TopMetal2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
width = 1200
height = max(200, round(width * box.height() / box.width()))
view.save_image(target, width, height)
