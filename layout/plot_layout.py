# ----------------------------------------------------------------------------
# plot_layout.py    Picture of the drawn comparator pair
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 1280)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
