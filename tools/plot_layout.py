import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
BLOCK = sys.argv[1] if len(sys.argv) > 1 else "fg_core"
GDS = ROOT / "build" / "gds" / f"{BLOCK}.gds"
PNG = ROOT / "doc" / f"{BLOCK}_layout.png"
SIZE = {"fg_core": (900, 460), "averager": (900, 300)}

# layer, colour, stipple index (0 solid, 1 hollow)
STYLE = [
    ((65, 20), 0x00CC66, 0), ((65, 44), 0x006633, 0), ((66, 20), 0xE03030, 0),
    ((67, 20), 0x9966FF, 0), ((68, 20), 0x3366FF, 0), ((69, 20), 0xFF66CC, 0),
    ((70, 20), 0x00CCCC, 1), ((89, 44), 0xFFAA00, 1), ((71, 20), 0x888888, 0), ((64, 20), 0xCCCC00, 1),
    ((66, 13), 0x000000, 1),
]

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = layer == 71
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(str(PNG), *SIZE.get(BLOCK, (900, 500)))
print(f"wrote {PNG}")
