#!/usr/bin/env python3
# ============================================================================
# render_layout.py : small PNG picture of a GDS layout
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH = 800

# Markers and full-cell implants would hide the devices
HIDDEN = {(44, 0), (51, 0), (40, 0), (63, 0), (32, 0), (14, 0), (129, 0)}


def main(gds, picture):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)

    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(picture, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
