import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): ("#b8e0ff", "nwell"),
    (65, 20): ("#00cc66", "diff"),
    (66, 20): ("#ff3333", "poly"),
    (67, 20): ("#9966ff", "li1"),
    (68, 20): ("#3366ff", "met1"),
    (69, 20): ("#ff66cc", "met2"),
    (70, 20): ("#00cccc", "met3"),
    (89, 44): ("#ffcc00", "capm"),
    (71, 20): ("#996633", "met4"),
}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), (color, name) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0 if name in ("nwell", "diff") else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.bbox()
    height = max(int(width * box.height() / box.width()), 1)
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
