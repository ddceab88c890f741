"""Picture of the core layout for the datasheet, drawn with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 700, 700)
