"""Picture of a drawn cell for the documents, from its final GDS."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour
SHOWN = {
    (134, 0): 0x2060ff,   # TopMetal2
    (126, 0): 0x20b020,   # TopMetal1
    (67, 0): 0xe08000,    # Metal5
    (50, 0): 0xc040c0,    # Metal4
    (30, 0): 0x00c0c0,    # Metal3
    (10, 0): 0x808080,    # Metal2
    (8, 0): 0x404040,     # Metal1
    (27, 0): 0xff2020,    # IND
    (36, 0): 0xffd000,    # MIM
    (128, 0): 0xc00000,   # RES
}


def render(gds, out, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in SHOWN
        if key in SHOWN:
            properties.fill_color = SHOWN[key]
            properties.frame_color = SHOWN[key]
            properties.dither_pattern = 1 if key == (134, 0) else 2
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(out, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/layout_image.py")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--size", type=int, nargs=2, default=(1100, 1300), metavar=("WIDTH", "HEIGHT"))
    options = parser.parse_args(argv)
    try:
        layout = db.Layout()
        layout.read(options.gds)
    except RuntimeError as problem:
        print(f"layout_image: {options.gds}: {problem}", file=sys.stderr)
        return 1
    render(options.gds, options.out, *options.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
