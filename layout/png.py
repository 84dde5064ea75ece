# Picture of the bm_ref layout for the documentation
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()

colors = {
    (64, 20): ("#c8e6c9", 0), (65, 20): ("#66bb6a", 2), (65, 44): ("#a5d6a7", 2),
    (66, 20): ("#e53935", 2), (67, 20): ("#8d6e63", 5), (68, 20): ("#1e88e5", 5),
    (69, 20): ("#8e24aa", 5), (70, 20): ("#00acc1", 5), (71, 20): ("#fb8c00", 5),
    (89, 44): ("#fdd835", 5),
}
view.clear_layers()
for (layer, datatype), (color, pattern) in colors.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 480)
