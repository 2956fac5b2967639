"""Layout picture of the drawn rejection amplifier"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern
LAYERS = [
    ((64, 20), 0x8080ff, 1),   # nwell
    ((65, 20), 0x00c000, 0),   # diffusion
    ((65, 44), 0x006000, 0),   # tap
    ((66, 20), 0xff0000, 0),   # poly
    ((67, 20), 0xb0b0ff, 2),   # local interconnect
    ((68, 20), 0x0000ff, 2),   # metal1
    ((69, 20), 0xff00ff, 3),   # metal2
    ((70, 20), 0x00c0c0, 3),   # metal3
    ((71, 20), 0xc08000, 3),   # metal4
    ((89, 44), 0x804000, 1),   # MIM top plate
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{args.gds}: no drawn top cell")
    print(f"plotting {top.name} from {args.gds}")

    # one view, every level of the hierarchy, chosen layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
