# doc/layout_core.png, the top cell in the kit's colours
# Drawn by `make layout-png`: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
import os

import pya

SOURCE = "build/layout/sikpa_core.gds"
TARGET = "doc/layout_core.png"
COLOURS = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")

# fill-only and marker layers that hide the devices at this scale
HIDDEN = {(51, 0), (24, 0), (52, 0), (63, 0), (46, 21), (1, 28), (8, 28), (10, 28), (30, 28), (50, 28), (67, 28), (126, 28)}


def picture(source, target, width=1400):
    view = pya.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(COLOURS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (2, 25):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(target, width, height)


picture(SOURCE, TARGET)
