"""A small PNG of a drawn cell in the kit's layer colours, for the documents."""
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width=600):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * width))


render(gds, png)  # noqa: F821 (set by -rd on the klayout command line)
