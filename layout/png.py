# bgr_core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WIDTH = 800

gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "bgr_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "plots", "bgr_core_layout.png")
print(f"bgr_core png: reading {gds}")

# load the layout with the kit's colours, every level shown
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech",
                     "sky130A.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# size the picture to the cell's aspect
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"bgr_core png: wrote {png}, {WIDTH} x {height} px")
