"""KLayout script: a PNG of one cell's layout, run as klayout -zz -r with gds, properties and png given by -rd."""

import pya

WIDTH = 640   # pixels

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.2")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, pya.DBox(), False)
