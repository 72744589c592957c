# Core layout picture from its GDS

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    # (gds layer, datatype, fill colour, name)
    (64, 20, 0x8080ff, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (66, 20, 0xd04040, "poly"),
    (67, 20, 0x909090, "li1"),
    (68, 20, 0x4060ff, "met1"),
    (69, 20, 0xe0a000, "met2"),
    (70, 20, 0x20c0c0, "met3"),
    (71, 20, 0xc040c0, "met4"),
    (89, 44, 0xffffff, "capm"),
    (66, 13, 0xff8000, "rpm"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"drawing {gds} into {png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print("done")


if __name__ == "__main__":
    main()
