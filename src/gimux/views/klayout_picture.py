"""Layout picture"""

# KLayout runs this file in batch mode and sets gds, png and lyp from its -rd options:
# klayout -zz -r klayout_picture.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=LAYERS.lyp

import pya

PIXELS_PER_UM = 120

# load the cell with the kit's layer colours
view = pya.LayoutView()
index = view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# size the picture from the cell's extent
box = view.cellview(index).layout().top_cell().dbbox()
view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))
print(f"drew {png}")
