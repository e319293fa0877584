# Generates doc/core_layout.png, a picture of the drawn core, from build/layout/core.gds.
# Run: klayout -zz -r layout/plot.py
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/core_layout.png", 900, 900)
