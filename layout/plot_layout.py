#!/usr/bin/env python3
# Picture of a drawn block, which generates doc/NAME_layout.png

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown, bottom to top
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (67, 0), (36, 0), (126, 0)}


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py NAME WIDTH HEIGHT", file=sys.stderr)
        return 2
    name, width, height = argv[0], int(argv[1]), int(argv[2])
    layout, picture = f"build/{name}.gds", f"doc/{name}_layout.png"
    print(f"plot_layout: drawing {layout} into {picture}")
    if not os.path.isfile(layout):
        print(f"plot_layout: no layout at {layout}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # hide everything but the layers that explain the block
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(picture, width, height)
    print(f"plot_layout: wrote {picture}, {os.path.getsize(picture)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
