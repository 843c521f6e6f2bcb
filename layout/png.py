"""A PNG view of a leaf's GDS for the documentation, drawn by KLayout with the kit's layer colours.

    png.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 1400
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
