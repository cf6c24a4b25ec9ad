# ==========================================================================
# plot_core.py             PNG of the drawn core from its GDS
# ==========================================================================
import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# image in the aspect of the layout, 640 pixels on its longer side
box = view.cellview(0).cell.dbbox()
scale = 640.0 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
