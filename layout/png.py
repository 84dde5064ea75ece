"""Render build/layout/BLOCK.gds to doc/layout_BLOCK.png."""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0xa0d0a0,   # nwell
    (65, 20): 0x40a040,   # diffusion
    (65, 44): 0x40a040,   # tap
    (66, 20): 0xd04040,   # poly
    (67, 20): 0x9060c0,   # li
    (68, 20): 0x4070d0,   # metal1
    (69, 20): 0xd09030,   # metal2
    (70, 20): 0x30b0b0,   # metal3
    (71, 20): 0xb0b030,   # metal4
    (89, 44): 0x808080,   # mim
}


def main():
    block = sys.argv[1]
    layout = db.Layout()
    layout.read(f"build/layout/{block}.gds")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.max_hier()
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(f"doc/layout_{block}.png", 1000, 780)


if __name__ == "__main__":
    main()
