# GDS pictures in the kit's colours: doc/layout_core.png (`make layout-png`, under klayout -zz -r),
# and the routed sequencer through flow/picture.py
import os

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

SOURCE = "build/layout/sikpa_core.gds"
TARGET = "doc/layout_core.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# fill-only and marker layers that hide the devices at this scale
HIDDEN = {(51, 0), (24, 0), (52, 0), (63, 0), (46, 21), (1, 28), (8, 28), (10, 28), (30, 28), (50, 28), (67, 28), (126, 28)}


def picture(source, target, hidden, width):
    """Draw the top cell of source into target; pin and label datatypes are always hidden."""
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(COLOURS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype in (2, 25):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(target, width, height)


if __name__ in ("__main__", "pya"):
    picture(SOURCE, TARGET, HIDDEN, 1400)
