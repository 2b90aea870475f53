"""Picture of a drawn array for the docs, run as
klayout -zz -r layout/png.py -rd gds=build/gds/alktrim_dac_parray.gds -rd png=doc/dac_parray.png"""

import os

import pya

HEIGHT = 480  # pixels; the width follows the cell's aspect

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  gds and png come from -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = view.active_cellview().cell.dbbox()
width = max(200, int(HEIGHT * box.width() / box.height()))
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, HEIGHT)  # noqa: F821
