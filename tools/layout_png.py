"""Render a GDS cell to a small PNG with the kit's KLayout layer colours (run with $PYTHON_EXE).

Makes doc/fe_stage1_layout.png: python tools/layout_png.py build/layout/fe_stage1.gds doc/fe_stage1_layout.png
"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# shown layers: wells, diffusion, poly, li, metals and MIM (GDS layer/datatype)
SHOWN = {(64, 20), (64, 18), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44)}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="fe_stage1")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(layers))
    layout = view.cellview(index).layout()
    view.cellview(index).cell = layout.cell(args.cell)
    view.max_hier()

    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
