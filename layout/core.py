# sikpa_core layout: the leaf blocks and the core that places and wires them; the driver, drawn on its own
# Run from the project root: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
import os
import sys
from functools import partial

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias_mirror  # noqa: E402
import cascode_bias  # noqa: E402
import driver  # noqa: E402
import feeds  # noqa: E402
import output_stage  # noqa: E402
import pd_switches  # noqa: E402
import wake_interlock  # noqa: E402
from draw import LAYERS, cuts, label, rect  # noqa: E402

BLOCKS = {"output_stage": output_stage.build, "pd_switches": pd_switches.build, "bias_mirror": bias_mirror.build,
          "cascode_bias": cascode_bias.build, "wake_interlock": wake_interlock.build,
          **{name: partial(feeds.build, name=name) for name in feeds.FEEDS}}
OUTPUT = "build/layout"

# Floorplan, left to right: the cascode-base bias over the driver's feeds, at the corner that
# faces the driver, with the wake interlock above it on the followers' nets; the bias mirror with its references along the bottom; the output stage with
# its feeds and the power-down switches above it. Each group's ports leave on Metal2 to the left,
# into a channel of Metal3 columns, and the columns meet Metal4 buses along the top. The stages'
# own ports are labelled at their blocks, and the supplies, the reference and the enables on the
# buses.
GROUPS = (("driver_feed", "cascode_bias"), ("bias_mirror", "wake_interlock"), ("output_stage", "stage_feed", "pd_switches"))
STACK_GAP = 4.0  # between the blocks of a stack
CHANNEL_MARGIN = 2.0  # between a channel's last column and the blocks on either side
BUS_MARGIN = 3.0  # between the highest block and the first bus
SIGNAL = 0.4  # strap width of a signal
SPACE = 1.0  # between straps of one metal; at the minimum, con and coff couple by 0.13 pF

# block port -> core net; a port left out here is the net of its own name
NETS = {"output_stage": {"vcb": "vcb2", "mid": "mid2"}}
SKIP = {"pd_switches": {"bon"}, "output_stage": {"c", "e"}}  # bon drives only its own block; c and e leave on their own straps
PORT_AT = {"b": "output_stage", "c": "output_stage", "e": "output_stage",
           "bias1": "driver_feed", "mid1": "driver_feed", "vcb1": "driver_feed"}
BUS_PORTS = ["vcc", "vddl", "vss", "iref", "cb_en", "bias_en"]

# Columns nearest the blocks, in this order: each stage's base rightmost, next to the blocks, with
# the ground column between it and the middle node.
NEAR = ["mid1", "mid2", "vss", "bias1", "b"]

# Supply straps are wider: the bias blocks draw about 3.2 mA from VCC and return it on VSS.
WIDTHS = {"vcc": 2.0, "vss": 2.0}


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def ports(cell):
    """{port: [(metal, x, y)]} from the labels of a block, in the block's own coordinates."""
    layout = cell.layout()
    found = {}
    for metal, (number, _) in LAYERS.items():
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp.to_dtype(layout.dbu)
                found.setdefault(shape.text.string, []).append((metal, point.x, point.y))
    return found


def track_width(cell, metal, x, y):
    """Height of the block's own strap under a label, so that the core's strap matches it."""
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
    probe = pya.Region(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05).to_itype(layout.dbu))
    piece = (region & pya.Region(pya.DBox(x - 0.05, y - 5, x + 0.05, y + 5).to_itype(layout.dbu))).interacting(probe)
    return piece.bbox().to_dtype(layout.dbu).height()


class Stub:
    """A block port placed in the core: its net, its position and the width of its strap."""

    def __init__(self, net, metal, x, y, width):
        self.net, self.metal, self.x, self.y, self.width = net, metal, x, y, width


def place_groups(top, leaves):
    """Places the groups left to right with a channel before each; returns each group's stubs and columns."""
    groups = []
    x = 0.0
    for names in GROUPS:
        stubs = []
        for name in names:
            for port, spots in ports(leaves[name]).items():
                if port in SKIP.get(name, ()):
                    continue
                metal, px, py = spots[0]
                stubs.append((name, NETS.get(name, {}).get(port, port), metal, px, py))
        nets = sorted({stub[1] for stub in stubs}, key=lambda net: (NEAR.index(net) if net in NEAR else -1, net))
        widths = [WIDTHS.get(net, SIGNAL) for net in nets]
        channel = sum(widths) + SPACE * (len(nets) - 1) + 2 * CHANNEL_MARGIN
        left = x + channel
        columns, cursor = {}, x + CHANNEL_MARGIN
        for net, width in zip(nets, widths):
            columns[net] = cursor + width / 2
            cursor += width + SPACE

        # a stack: blocks bottom up, their left edges aligned
        y, placed = 0.0, []
        for name in names:
            box = leaves[name].dbbox()
            dx, dy = left - box.left, y - box.bottom
            top.insert(pya.DCellInstArray(leaves[name].cell_index(), pya.DTrans(dx, dy)))
            placed.append((name, dx, dy))
            y += box.height() + STACK_GAP
        width = max(leaves[name].dbbox().width() for name in names)

        group = []
        for name, net, metal, px, py in stubs:
            dx, dy = next((dx, dy) for block, dx, dy in placed if block == name)
            strap = track_width(leaves[name], metal, px, py) if metal == "M2" else WIDTHS.get(net, SIGNAL)
            group.append(Stub(net, metal, px + dx, py + dy, strap))
        groups.append((group, columns))
        x = left + width
    return groups


def wire(top, groups):
    """Stubs to columns, columns to buses, and the core's port labels."""
    counts = {}
    for group, columns in groups:
        for net in columns:
            counts[net] = counts.get(net, 0) + 1
    bused = sorted(net for net in counts if counts[net] > 1 or net in BUS_PORTS)
    ceiling = top.dbbox().top + BUS_MARGIN
    buses, cursor = {}, ceiling
    for net in bused:
        width = WIDTHS.get(net, SIGNAL)
        buses[net] = cursor + width / 2
        cursor += width + SPACE

    for group, columns in groups:
        for net, x in columns.items():
            width = WIDTHS.get(net, SIGNAL)
            ys = []
            for stub in (stub for stub in group if stub.net == net):
                half = stub.width / 2
                if stub.metal == "M1":
                    # the output stage's ground rail: up to Metal2 at the label
                    cuts(top, "M1", stub.x - 0.5, stub.y - half, stub.x + 0.5, stub.y + half)
                rect(top, "M2", x - width / 2, stub.y - half, stub.x, stub.y + half)
                cuts(top, "M2", x - width / 2, stub.y - half, x + width / 2, stub.y + half)
                ys.append(stub.y)
            if net in buses:
                bus, half = buses[net], WIDTHS.get(net, SIGNAL) / 2
                cuts(top, "M3", x - width / 2, bus - half, x + width / 2, bus + half)
                ys.append(bus)
            rect(top, "M3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)

    for net, y in buses.items():
        xs = [x for group, columns in groups for n, x in columns.items() if n == net]
        half = WIDTHS.get(net, SIGNAL) / 2
        start = 0.0 if net in BUS_PORTS else min(xs) - half
        rect(top, "M4", start, y - half, max(xs) + half, y + half)
        if net in BUS_PORTS:
            label(top, "M4", net, start + 1.0, y, size=min(0.4, 2 * half))


def floorplan(layout, leaves):
    top = layout.create_cell("sikpa_core")
    groups = place_groups(top, leaves)
    wire(top, groups)

    # the stages' ports, labelled in the core where their blocks label them
    for instance in top.each_inst():
        for port, spots in ports(instance.cell).items():
            if PORT_AT.get(port) != instance.cell.name:
                continue
            for metal, x, y in spots:
                point = instance.dcplx_trans * pya.DPoint(x, y)
                rect(top, metal, point.x - 0.3, point.y - 0.15, point.x + 0.3, point.y + 0.15)
                label(top, metal, port, point.x, point.y, size=0.3)
    return top


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    leaves = {}
    for name, build in BLOCKS.items():
        cell = build(layout)
        leaves[name] = cell
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
    top = floorplan(layout, leaves)
    for cell in (top, driver.build(layout)):
        write(layout, cell, os.path.join(OUTPUT, f"{cell.name}.gds"))
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")


main()
