import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [
    ((64, 20), 0xc0c0ff, 0), ((65, 20), 0x20a020, 0), ((65, 44), 0x208080, 0),
    ((66, 20), 0xd02020, 0), ((86, 20), 0xffc080, 1), ((67, 20), 0xa060d0, 1),
    ((68, 20), 0x2060ff, 1), ((69, 20), 0xe0a000, 1), ((70, 20), 0x00c0c0, 1),
    ((89, 44), 0x606060, 1), ((71, 20), 0x80ff80, 1),
]

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
for (layer, dt), color, dither in SHOWN:
    p = lay.LayerProperties()
    p.source = f"{layer}/{dt}@1"
    p.fill_color = color
    p.frame_color = color
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
