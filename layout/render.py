# ==============================================================================
# render.py : PNG view of the integrator core layout
# ==============================================================================
# Run as: klayout -zz -r layout/render.py -rd gds=CORE.gds -rd png=OUT.png
# with KLAYOUT_PATH set to the kit's klayout folder, for its layer colours.
import os

import pya

kit = os.environ.get("KLAYOUT_PATH", "")
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")                            # noqa: F821 (from -rd)
properties = os.path.join(kit, "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 900)                            # noqa: F821 (from -rd)
