# generates doc/ra_core_layout.png from build/layout/ra_core.gds (make layout-png)
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("NWell", 31, 0, "#c0c0c0", 1),
    ("Activ", 1, 0, "#00b000", 1),
    ("GatPoly", 5, 0, "#d00000", 1),
    ("Metal1", 8, 0, "#3060ff", 2),
    ("Metal2", 10, 0, "#a000c0", 2),
    ("Metal3", 30, 0, "#00a0a0", 2),
    ("Metal4", 50, 0, "#c08000", 3),
    ("Metal5", 67, 0, "#808000", 3),
    ("MIM", 36, 0, "#ff6000", 1),
    ("TopMetal1", 126, 0, "#ff3090", 3),
    ("TopMetal2", 134, 0, "#6080c0", 3),
]

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ra_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ra_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cellview = view.cellview(view.load_layout(gds))
view.clear_layers()
for name, layer, datatype, color, dither in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = int(color[1:], 16)
    properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

view.save_image_with_options(png, 700, 960, 0, 0, 0, db.DBox(), False)
