"""Small PNG of a drawn block: python layout/png.py BLOCK (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main():
    block = sys.argv[1]
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / f"layout_{block}.png"
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(props))
    view.max_hier()

    # only wells, diffusion, poly and the metals, so the picture stays small
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(png), 1000, 560, 0, 0, 0, db.DBox(), True)
    print(f"{png}: {png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
