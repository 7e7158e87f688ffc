#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py   renders a drawn GDS to PNG with KLayout
# -----------------------------------------------------------------------------
"""Usage: layout_png.py LAYOUT.gds IMAGE.png [WIDTH]

Runs under the Python that carries KLayout's module ($PYTHON_EXE), with no
display. The kit's layer properties are used, and layers that the layout does
not hold are left out of the view."""

import os
import sys

import klayout.lay as lay

PDK_ROOT      = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPS   = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX      = 900
MARGIN        = 0.02
LIMIT_BYTES   = 200_000

# the kit's layers that would hide the drawing beneath them
HIDDEN        = {"Substrate.drawing", "EXTBlock.drawing", "PolyRes.drawing", "Recog.drawing"}


def render(layout_path, image_path, width):
    if not os.path.isfile(layout_path):
        sys.exit(f"layout_png: no layout at {layout_path}; run make layout first")
    if not os.path.isfile(LAYER_PROPS):
        sys.exit(f"layout_png: the kit's layer properties are missing at {LAYER_PROPS}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(layout_path, True)
    view.load_layer_props(LAYER_PROPS, index, False)
    view.remove_unused_layers()
    view.max_hier()

    # hidden layers
    for node in view.each_layer():
        if node.name in HIDDEN:
            node.visible = False

    # framing
    top = view.cellview(index).cell
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {top.name} in {layout_path} is empty")
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(image_path, width, height, 0, 1, 0, box, False)

    size = os.path.getsize(image_path)
    if size > LIMIT_BYTES:
        sys.exit(f"layout_png: {image_path} is {size} bytes, over {LIMIT_BYTES}; give a smaller width")
    print(f"{image_path}: {top.name}, {box.width():.1f} um by {box.height():.1f} um, "
          f"{width} x {height} px, {size} bytes, layers from {LAYER_PROPS}")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    render(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else WIDTH_PX)


if __name__ == "__main__":
    main(sys.argv)
