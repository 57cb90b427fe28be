# Core picture for the documents
# Run: klayout -zz -rd gds=build/gds/lna_core.gds -rd png=doc/lna_core.png -r layout/render.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 560)
print(f"wrote {png}")
