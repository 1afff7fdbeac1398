#!/usr/bin/env python3
# Picture of the drawn column, which generates doc/column_layout.png

import os
import sys

import klayout.lay as lay

LAYOUT = "build/column.gds"
PICTURE = "doc/column_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown, bottom to top
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (67, 0), (36, 0), (126, 0)}


def main():
    print(f"plot_column: drawing {LAYOUT} into {PICTURE}")
    if not os.path.isfile(LAYOUT):
        print(f"plot_column: no layout at {LAYOUT}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(LAYOUT, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # hide everything but the layers that explain the column
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(PICTURE, 360, 1600)
    print(f"plot_column: wrote {PICTURE}, {os.path.getsize(PICTURE)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
