# ---------------------------------------------------------------------------
# layout_png.py    picture of a GDS, for klayout -b
# ---------------------------------------------------------------------------

# gds, png and lyp are given by klayout's -rd options

import pya

width  = 1200
margin = 40     # pixels, for the labels at the edges

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

bounds = view.active_cellview().cell.dbbox()
height = round(width * bounds.height() / bounds.width()) + margin
view.save_image(png, width, height)
