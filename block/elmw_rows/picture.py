# ----------------------------------------------------------------------------
# picture.py    PNG of the routed block from KLayout
# ----------------------------------------------------------------------------

import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1600, 1600)
print(f"wrote {png}")
