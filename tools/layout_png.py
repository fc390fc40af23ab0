#!/usr/bin/env python3
"""Small PNG of a drawn block, with the kit's layer colours (run by make layout-png)."""
import argparse
import os
import sys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    parser.add_argument("--height", type=int, default=480)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout {args.gds}")
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: this python has no klayout module (use $PYTHON_EXE)")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    if not os.path.isfile(args.png):
        sys.exit(f"layout_png: no image written for {args.gds}")


if __name__ == "__main__":
    main()
