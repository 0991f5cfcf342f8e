# Generates doc/rx_core.png, a picture of the drawn core, from build/rx_core.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
LAYOUT = os.path.join(ROOT, "build/rx_core.gds")
PICTURE = os.path.join(ROOT, "doc/rx_core.png")
WIDTH = 1600

# layers worth seeing at this scale
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(LAYOUT)
view.load_layer_props(os.path.join(KIT.split(":")[0], "tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()

layout = view.active_cellview().layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(5, 5))
height = int(WIDTH * (box.height() + 10) / (box.width() + 10)) + 1
view.save_image(PICTURE, WIDTH, height)
print("%s: %d kB" % (os.path.relpath(PICTURE, ROOT), os.path.getsize(PICTURE) // 1024))
sys.exit(0 if os.path.getsize(PICTURE) < 200_000 else 1)
