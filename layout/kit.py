import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def paths(block):
    """GDS and picture paths from the command line, or the build's defaults."""
    gds = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{block}.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else f"doc/{block}_layout.png"
    return gds, png


def write(layout, gds, png, width, height, frame=None):
    """Write the GDS and draw its picture with the kit's layer colours."""
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    if frame is None:
        view.zoom_fit()
    else:
        view.zoom_box(frame)
    view.save_image(png, width, height)
