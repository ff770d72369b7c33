"""Picture of a drawn cell: python3 layout/plot.py CELL.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 20), 0x9ad0a0, "nwell"),
    ((65, 20), 0x2e8b57, "diff"),
    ((65, 44), 0x6b8e23, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x9370db, "li"),
    ((68, 20), 0x4169e1, "met1"),
    ((69, 20), 0xff8c00, "met2"),
    ((70, 20), 0x20b2aa, "met3"),
    ((89, 44), 0x8b4513, "capm"),
    ((71, 20), 0xdaa520, "met4"),
]


def main(gds, png, short_side=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (64, 71) else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    scale = short_side / min(box.width(), box.height())
    view.save_image(png, int(scale * box.width()), int(scale * box.height()))
    return os.path.getsize(png)


if __name__ == "__main__":
    size = main(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: {size} bytes")
