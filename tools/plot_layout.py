import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, fill colour, drawn from bottom to top
LAYERS = [
    ((65, 20), 0x9ac97a, "diffusion"),
    ((66, 20), 0xd05050, "poly"),
    ((67, 20), 0xb08cd0, "li1"),
    ((68, 20), 0x5b8fd6, "met1"),
    ((69, 20), 0xd6a84f, "met2"),
    ((70, 20), 0x58b8b0, "met3"),
    ((89, 44), 0xe07ab0, "capm"),
    ((71, 20), 0x8c6bd6, "met4"),
    ((72, 20), 0xc0c0c0, "met5"),
]


def main(gds, png, title, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "6")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (65, 72) else 2
        node.transparent = True
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    # caption above the cell, on a layer of its own
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    caption = layout.layer(255, 0)
    text = db.DText(f"{title}, {box.width():.0f} x {box.height():.0f} um", box.left, box.top + 0.04 * box.height())
    text.size = 0.025 * box.height()
    top.shapes(caption).insert(text)
    node = lay.LayerProperties()
    node.source = f"255/0@{index + 1}"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.08 * box.height()))

    height = int(width * 1.16 * box.height() / (1.04 * box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)

if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
