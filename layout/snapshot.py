# ----------------------------------------------------------------------------------------------
# snapshot.py: PNG picture of the drawn core for the datasheet
# ----------------------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py
# reads build/gds/iguma_core.gds and writes doc/iguma_core_layout.png.
import os

import pya

GDS     = "build/gds/iguma_core.gds"
PNG     = "doc/iguma_core_layout.png"
WIDTH   = 560
HEIGHT  = 1000

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"snapshot: {PNG} from {GDS}")
