"""Writes a small PNG of a drawn cell for the documents."""

import argparse

import klayout.db as db
import klayout.lay as lay

# Layer colours, drawn in this order
STYLE = [
    ((64, 20), 0xc8e6c9, "nwell"),
    ((65, 20), 0x43a047, "diff"),
    ((66, 20), 0xe53935, "poly"),
    ((67, 20), 0x8e24aa, "li"),
    ((68, 20), 0x1e88e5, "met1"),
    ((69, 20), 0xfb8c00, "met2"),
    ((70, 20), 0x00897b, "met3"),
    ((71, 20), 0x6d4c41, "met4"),
    ((89, 44), 0xfdd835, "capm"),
    ((72, 20), 0x546e7a, "met5"),
]

# Fill blocks cover nearly the whole cell and would hide the drawing
HIDDEN = {(22, 24), (33, 24), (62, 24), (105, 52), (107, 24), (112, 4), (117, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    node = view.begin_layers()
    while not node.at_end():
        info = layout.get_info(node.current().layer_index())
        if (info.layer, info.datatype) in HIDDEN:
            node.current().visible = False
        node.next()
    for (number, datatype), colour, name in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
