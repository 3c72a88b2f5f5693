"""Draws the core layout into a PNG (run with $PYTHON_EXE: layout_plot.py CORE.gds OUT.png)."""
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, width=900, height=800):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(KIT)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_plot.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
