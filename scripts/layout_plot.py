"""Render the built memory core (build/layout/core.gds) to doc/core_layout.png."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"

# layer, datatype, name, fill colour, frame colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    (64, 20, "nwell", 0xd8f0d8, 0x60a060, 0),
    (65, 20, "diff", 0x40c040, 0x208020, 0),
    (65, 44, "tap", 0x90d890, 0x208020, 0),
    (66, 20, "poly", 0xe03030, 0xa01010, 2),
    (67, 20, "li1", 0xb080e0, 0x7040a0, 5),
    (68, 20, "met1", 0x4070ff, 0x2040c0, 5),
    (69, 20, "met2", 0xff9020, 0xc06000, 5),
    (70, 20, "met3 shield", 0x000000, 0x606060, 1),
    (89, 44, "capm", 0xffe060, 0xb09000, 9),
    (71, 20, "met4", 0x20c0c0, 0x108080, 9),
]


def main():
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.clear_layers()
    for layer, datatype, name, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(PNG, 1600, 420)
    return 0


if __name__ == "__main__":
    sys.exit(main())
