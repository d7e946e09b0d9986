# ==============================================================================
# layout_png.py  PNG of a drawn cell for the documents
# ==============================================================================
# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG

import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 800)
