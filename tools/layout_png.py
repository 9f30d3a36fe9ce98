# ------------------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 640, 900
FILLER = 22


def picture(gds, png, width=WIDTH, height=HEIGHT, fill=True):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    if not fill:
        layers = view.begin_layers()
        while not layers.at_end():
            properties = layers.current()
            if properties.source_datatype == FILLER:
                properties.visible = False
                view.set_layer_properties(layers, properties)
            layers.next()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


if __name__ == "__main__":
    # Options: the picture's size in pixels as WIDTHxHEIGHT, and --no-fill,
    # which hides the filler shapes of a filled layout
    words = sys.argv[1:]
    fill = "--no-fill" not in words
    words = [word for word in words if word != "--no-fill"]
    if len(words) not in (2, 3):
        sys.exit("usage: layout_png.py GDS PNG [WIDTHxHEIGHT] [--no-fill]")
    size = [int(number) for number in words[2].split("x")] if len(words) == 3 else [WIDTH, HEIGHT]
    print(picture(words[0], words[1], *size, fill=fill))
