"""Generates doc/layout.png, the picture of the drawn core, from its GDS.

Usage: plot.py LAYOUT.gds PICTURE.png
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 900, 1000

# marker layers that only cover the others in a picture
HIDDEN = {(44, 0), (51, 0), (52, 0), (63, 0), (111, 0), (128, 0), (28, 0), (40, 0), (32, 0)}


def main(gds, picture):
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
