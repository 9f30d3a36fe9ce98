# ------------------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 640, 900


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    return png


if __name__ == "__main__":
    print(picture(sys.argv[1], sys.argv[2]))
