"""Layout pictures for the datasheet: $PYTHON_EXE doc/layout_png.py (after make layout).

Writes doc/CELL_layout.png for every build/layout/CELL.gds, drawn with the kit's KLayout
layer colours.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 800


def render(gds, png, layers):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, min(height, 1200))


def main():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("PDK_ROOT is not set")
    layers = Path(kit) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"{layers} does not exist")
    cells = sorted((ROOT / "build" / "layout").glob("akiden_*.gds"))
    if not cells:
        sys.exit("no GDS in build/layout: run make layout first")
    for gds in cells:
        png = ROOT / "doc" / f"{gds.stem}_layout.png"
        render(gds, png, layers)
        print(png.relative_to(ROOT))


if __name__ == "__main__":
    main()
