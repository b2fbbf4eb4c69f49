"""The DCO core's drawn layout as a PNG, captioned with the run that made it."""
import sys

import klayout.db as db
import klayout.lay as lay

# the run's name may hold " | " to break the caption's line
gds, png, run = sys.argv[1:4]

# layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse)
LAYERS = [
    ((31, 0), 0xC8E6C9, 1),   # NWell
    ((1, 0), 0x4CAF50, 5),    # Activ
    ((5, 0), 0xE53935, 0),    # GatPoly
    ((8, 0), 0x1E88E5, 5),    # Metal1
    ((10, 0), 0x8E24AA, 5),   # Metal2
    ((30, 0), 0x00ACC1, 5),   # Metal3
    ((50, 0), 0xFB8C00, 5),   # Metal4
    ((67, 0), 0x6D4C41, 5),   # Metal5
    ((36, 0), 0xFDD835, 0),   # MIM
    ((126, 0), 0x546E7A, 5),  # TopMetal1
    ((134, 0), 0xD81B60, 5),  # TopMetal2
]

view = lay.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
top = layout.top_cell()

# caption as text in the picture
box = top.dbbox()
caption = layout.layer(255, 0)
size = box.width() / 46.0
lines = [f"leeway_dco_core, extracted layout ({box.width():.0f} x {box.height():.0f} um)"]
lines += ("run: " + run).split(" | ")
for i, line in enumerate(lines):
    text = db.DText(line, db.DTrans(box.left, box.top + size * (1.8 * (len(lines) - i) - 0.8)))
    text.size = size
    top.shapes(caption).insert(text)

view.clear_layers()
for (number, datatype), colour, pattern in LAYERS + [((255, 0), 0x000000, 1)]:
    props = lay.LayerProperties()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "1")
view.set_config("default-text-size", str(size))
view.set_config("apply-text-trans", "true")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + size * (1.8 * len(lines) + 0.5)))
view.save_image(png, 640, 1080)
