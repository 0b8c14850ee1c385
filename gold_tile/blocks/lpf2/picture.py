"""A picture of the routed lpf2 drawn from its GDS by KLayout, for the layout notes."""

import argparse
import sys

import klayout.lay as lay

# layers shown, from the lowest, with their colours
SHOWN = (
    ("nwell", (64, 20), 0xb0d0b0),
    ("diff", (65, 20), 0x30a030),
    ("poly", (66, 20), 0xd04040),
    ("met1", (68, 20), 0x4060ff),
    ("met2", (69, 20), 0xe040e0),
    ("met3", (70, 20), 0x00b0b0),
    ("met4", (71, 20), 0xc0a000),
    ("capm2", (97, 44), 0x808080),
    ("met5", (72, 20), 0x606060),
)


def draw(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for _, (number, datatype), colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1 if number in (72, 97) else 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gold_tile.blocks.lpf2.picture",
                                     description="Draw a PNG of a GDS with KLayout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png, args.width)
    except RuntimeError as e:
        print(f"picture: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
