"""Generates doc/slicer_core_layout.png from the drawn slicer core (make layout-png)."""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900

# drawn layers shown, the rest (implants, markers, text) hidden
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
