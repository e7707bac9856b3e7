"""PNG views of the drawn cells for the documents.

Run with klayout -zz -r doc/plot_layout.py -rd cells="qt_ring qt_schmitt qt_edge", KLAYOUT_PATH set to the kit's klayout folder.
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for cell in cells.split():  # noqa: F821 (set by klayout -rd)
    view = pya.LayoutView()
    index = view.load_layout(os.path.join(ROOT, "build/layout", f"{cell}.gds"), "sg13g2")
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    width = 1400
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(os.path.join(ROOT, "doc", f"layout_{cell}.png"), width, height)
