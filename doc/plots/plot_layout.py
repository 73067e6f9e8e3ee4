#!/usr/bin/env python3
# generator of doc/plots/pp_stage_layout.png from build/layout/pp_stage.gds; needs the klayout module
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, gds number, colour, hatched
LAYERS = [
    ("nwell", "64/20", 0xb0b0b0, False),
    ("diff", "65/20", 0x2ca02c, True),
    ("tap", "65/44", 0x98df8a, True),
    ("poly", "66/20", 0xd62728, True),
    ("li", "67/20", 0x9467bd, True),
    ("met1", "68/20", 0x1f77b4, True),
    ("met2", "69/20", 0xff7f0e, True),
    ("met3", "70/20", 0x17becf, True),
    ("capm", "89/44", 0x8c564b, True),
    ("met4", "71/20", 0xe377c2, True),
    ("rpm", "86/20", 0xbcbd22, False),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, source, colour, hatched in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%s@%d" % (source, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if hatched else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box.enlarged(2, 2), False)


if __name__ == "__main__":
    main()
