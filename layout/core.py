# sikpa_core layout: every leaf block as its own cell, the top cell that places them, and the driver on its own
# Run from the project root: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias_mirror  # noqa: E402
import cascode_bias  # noqa: E402
import driver  # noqa: E402
import output_stage  # noqa: E402
import pd_switches  # noqa: E402

# The driver is written out but not placed in sikpa_core.
BLOCKS = {"output_stage": output_stage, "pd_switches": pd_switches, "bias_mirror": bias_mirror, "cascode_bias": cascode_bias,
          "driver": driver}
OUTPUT = "build/layout"
SPACE = 10.0  # between the blocks in the top cell


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def floorplan(layout, leaves):
    """Left to right: switches, cascode-base bias, mirror, output stage. The mirror's ref2 pair sits at its right end, next to the stage."""
    top = layout.create_cell("sikpa_core")
    x = 0.0
    for name in ("pd_switches", "cascode_bias", "bias_mirror", "output_stage"):
        if name not in leaves:
            continue
        box = leaves[name].dbbox()
        top.insert(pya.DCellInstArray(leaves[name].cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE
    return top


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    leaves = {}
    for name, module in BLOCKS.items():
        cell = module.build(layout)
        if cell is None:
            print(f"{name}: not drawn")
            continue
        leaves[name] = cell
        write(layout, cell, os.path.join(OUTPUT, f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
    top = floorplan(layout, leaves)
    write(layout, top, os.path.join(OUTPUT, "sikpa_core.gds"))
    box = top.dbbox()
    print(f"sikpa_core: {box.width():.2f} x {box.height():.2f} um")


main()
