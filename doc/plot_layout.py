"""Picture of a layout, the drawn unit array by default"""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/unit_array.gds")
    parser.add_argument("output", nargs="?", default="doc/unit_array_layout.png")
    args = parser.parse_args()

    # load the GDS with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # hide labels, fills and markers that only clutter the picture
    for layer in view.each_layer():
        if layer.source_layer in (40, 51, 63) or layer.source_datatype not in (0,):
            layer.visible = False

    # write a small PNG
    view.save_image(args.output, 640, 800)
    print(f"plot_layout: wrote {args.output}, {os.path.getsize(args.output) // 1024} kB")


if __name__ == "__main__":
    main()
