"""Generates doc/plots/cp_core_layout.png and doc/plots/ota_layout.png from the built GDS."""

import os
import sys

import klayout.lay as lay

TECH = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(TECH)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    build, out = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout", "doc/plots")
    for name in ("cp_core", "ota"):
        plot(f"{build}/{name}.gds", f"{out}/{name}_layout.png")
