# ==================================================================================================
# png.py : picture of the drawn core (KLayout)
# ==================================================================================================
"""png.py: a picture of the drawn core for doc/ (KLayout, the kit's layer colours).

Usage: $PYTHON_EXE layout/png.py build/layout/core.gds doc/core-layout.png
"""
import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 900)
