# ==============================================================================
# draw_pictures.py  Layout pictures of signed-off cells (klayout -zz -r)
# ==============================================================================

import os
import sys
from pathlib import Path

# KLayout passes -rd gds=..., out=... and cells="a b c"
gds = Path(globals()["gds"])
out = Path(globals()["out"])
names = globals()["cells"].split()

import pya

WIDTH = 900
DETAIL_ASPECT = 3
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

# Fills, markers and text would hide the devices and routing
HIDDEN = ("TEXT", "prBoundary", "HeatTrans", "HeatRes", "EXTBlock", "SalBlock", "ThickGateOx",
          "Substrate", "NoRCX", "EdgeSeal")

if not names:
    sys.exit("draw_pictures: no cells named")
out.mkdir(parents=True, exist_ok=True)
for name in names:
    path = gds / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"draw_pictures: no GDS for {name} at {path}")
    view = pya.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if any(properties.name.startswith(hidden) for hidden in HIDDEN):
            properties.visible = False
        layer.next()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(120, min(WIDTH, round(WIDTH * box.height() / box.width())))
    view.zoom_box(box)
    view.save_image(str(out / f"{name}.png"), WIDTH, height)
    print(f"{name}: {WIDTH} x {height} px")

    # A long row is unreadable whole, so its left end is drawn as well
    if box.width() > DETAIL_ASPECT * box.height():
        end = pya.DBox(box.left, box.bottom, box.left + DETAIL_ASPECT * box.height(), box.top)
        view.zoom_box(end)
        view.save_image(str(out / f"{name}_end.png"), WIDTH, round(WIDTH / DETAIL_ASPECT))
        print(f"{name}_end: {WIDTH} x {round(WIDTH / DETAIL_ASPECT)} px")
