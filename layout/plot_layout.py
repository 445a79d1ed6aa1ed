"""Write a PNG of a GDS layout with the kit's layer colours (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 820


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds}: no such layout")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, properties, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
