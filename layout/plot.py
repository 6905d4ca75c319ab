import os

import pya

ROOT = os.getcwd()
SOURCE = os.path.join(ROOT, "build", "gds", "slice.gds")
TARGET = os.path.join(ROOT, "doc", "slice_layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(SOURCE):
    raise FileNotFoundError(f"{SOURCE}: run layout/slice.py first")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(COLOURS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1200
view.save_image(TARGET, max(1, round(height * box.width() / box.height())), height)
print(f"{TARGET}: {box.width():.2f} x {box.height():.2f} um")
