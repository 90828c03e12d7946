import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402,F401  sets up the kit's KLayout path


def render(gds, png, width=1400, height=500):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(kit.KLAYOUT_TECH, "sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
