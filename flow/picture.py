# doc/sequencer_routed.png from the flow's 6_final.gds, in the kit's colours
# Run as: $PYTHON_EXE flow/picture.py GDS [PNG]
import os
import sys

import klayout.lay as lay

COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")

# Pin, label and boundary layers only clutter a block of this size
HIDDEN_DATATYPES = {2, 25}
HIDDEN_LAYERS = {(189, 0), (235, 0), (63, 0)}


def picture(source, target, width=900):
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(COLOURS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_datatype in HIDDEN_DATATYPES
                or (layer.source_layer, layer.source_datatype) in HIDDEN_LAYERS):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: picture.py GDS [PNG]")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"missing {sys.argv[1]}")
    picture(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "doc/sequencer_routed.png")
