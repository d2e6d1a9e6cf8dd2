# ----------------------------------------------------------------------------
# plot_layout.py    Generates the layout PNGs of doc/ from build GDS
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r doc/plot_layout.py -rd cells="lna_core ..."

import os
import sys

import pya

SIZE = 900

# Layers drawn and their colours; implants, markers, vias and pins are left out
COLOURS = {
    (64, 20): 0xe8e0a0,   # nwell
    (65, 20): 0x40a040,   # diffusion
    (66, 20): 0xd03030,   # poly
    (68, 20): 0x3050d0,   # metal1
    (69, 20): 0xc040c0,   # metal2
    (70, 20): 0x20a0a0,   # metal3
    (71, 20): 0xe08020,   # metal4
    (89, 44): 0x805020,   # capm
}


def plot(cell):
    gds = os.path.join("build", "layout", f"{cell}.gds")
    png = os.path.join("doc", f"{cell}.png")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.clear_layers()
    for (number, datatype), colour in COLOURS.items():
        layer = pya.LayerPropertiesNode()
        layer.source = f"{number}/{datatype}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 5
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    scale = SIZE / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print(f"wrote {png}")


for name in cells.split():
    plot(name)
