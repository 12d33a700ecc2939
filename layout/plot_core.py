import argparse
import os

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour, filled
SHOWN = [
    ((64, 20), 0xe8f5e9, 0x81c784, True),
    ((65, 20), 0x66bb6a, 0x1b5e20, True),
    ((65, 44), 0x8d6e63, 0x4e342e, True),
    ((66, 20), 0xe53935, 0xb71c1c, True),
    ((67, 20), 0xba68c8, 0x6a1b9a, True),
    ((68, 20), 0x1e88e5, 0x0d47a1, False),
    ((69, 20), 0xffb300, 0xe65100, False),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/core4x4.gds")
    parser.add_argument("--out", default="doc/core4x4.png")
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args()
    if not os.path.exists(arguments.gds):
        raise SystemExit(f"{arguments.gds} is missing: run python3 layout/core4x4.py first")

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # LAYERS
    # Metals are drawn as outlines over solid lower layers, so the plot stays a few tens of kB.
    view.clear_layers()
    for (layer, datatype), fill, frame, filled in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = 0 if filled else 1
        properties.width = 1 if filled else 2
        view.insert_layer(view.end_layers(), properties)

    # PICTURE
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.zoom_box(box.enlarged(0.3, 0.3))
    view.save_image(arguments.out, arguments.width, height)


if __name__ == "__main__":
    main()
