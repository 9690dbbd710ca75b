import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for cell in sys.argv[1:]:
    gds = f"build/layout/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"layout/png.py: no {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(f"doc/layout_{cell}.png", 900, 600)
    print(f"wrote doc/layout_{cell}.png")
