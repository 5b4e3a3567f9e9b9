# ------------------------------------------------------------------------------
# plot_layout.py: picture of a drawn layout
# ------------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py -rd gds=IN.gds -rd png=OUT.png

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers shown: wells, diffusion, poly, resistor marks, the five metals and
# TopMetal1, the top plates of a capacitor. The kit draws TopMetal1 in a pale
# cream that does not show on white, so it is drawn darker here.
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
DARKER = {(126, 0): 0xc07820}

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  gds and png come from -rd
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in SHOWN
    if source in DARKER:
        layer.fill_color = layer.frame_color = DARKER[source]
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# about 0.7 um a pixel on the long side
box = view.active_cellview().cell.bbox()
height = 640
width = int(height * box.width() / box.height())
view.save_image_with_options(png, width, height, 0, 2, 0, pya.DBox(), False)  # noqa: F821
