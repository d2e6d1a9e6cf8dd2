# ----------------------------------------------------------------------------
# plot_layout.py    Generates the layout PNGs of doc/ from build GDS
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r doc/plot_layout.py -rd cells="lna_core ..."

import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 900

# Drawing layers shown; implants, markers and pins are hidden
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (64, 16), (65, 44)}


def plot(cell):
    gds = os.path.join("build", "layout", f"{cell}.gds")
    png = os.path.join("doc", f"{cell}.png")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, pya.DBox(), True)
    print(f"wrote {png}")


for name in cells.split():
    plot(name)
