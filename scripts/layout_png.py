"""Render a drawn block's GDS to a small PNG for the datasheet.

usage: $PYTHON_EXE scripts/layout_png.py build/extracted/CELL.gds doc/layout_CELL.png
"""
import os
import sys

import klayout.lay as lay


def render(gds, png, size=640):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"no layer properties {properties}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2])
