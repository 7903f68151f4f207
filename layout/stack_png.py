# ---------------------------------------------------------------------------------------
# stack_png.py  picture of the drawn input stage
# ---------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    extent = layout.top_cell().dbbox()
    height = round(WIDTH * extent.height() / extent.width())

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
