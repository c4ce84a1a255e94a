# generates doc/ring_layout.png from the ring's GDS
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
view.save_image(png, width, max(1, round(width * box.height() / box.width())))
