# Layout picture
#
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png

import os

import pya

LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 800
HEIGHT = 600

# load the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write the picture
view.save_image(png, WIDTH, HEIGHT)
print(f"layout_png: wrote {png}")
