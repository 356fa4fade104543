# Picture of a drawn layout: png.py IN.gds OUT.png
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 760)
