# ============================================================================
# plot.py    Small PNG of the drawn lattice core
# ============================================================================

# KLayout in batch: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG

import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.load_layout(gds, 0)

# kit layer colours
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 520)
