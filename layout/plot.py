#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot.py  picture of the drawn output core
# ------------------------------------------------------------------
# Generates doc/ld_core_layout.png from the GDS that ld_core.py writes:
#   python3 layout/plot.py build/layout/ld_core.gds doc/ld_core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20",
         "75/20", "86/20"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)

    # only the drawing layers, so the picture stays legible
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        node.visible = shown
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(target, 520, 940)


if __name__ == "__main__":
    main()
