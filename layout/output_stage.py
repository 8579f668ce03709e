# output_stage: three npn13G2 cascode columns, each of two lower devices on emitter ballasts under two upper devices
from draw import cuts, device, label, place, rect, stack

CHANNEL = 4.5  # between the two devices of a column: upper base feed and stopper
GAP = 0.6  # between device rings

# npn13G2 of Nx = 5 in its own coordinates
LEFT, RIGHT, BOTTOM, TOP = -3.35, 10.75, -3.33, 3.78
BAR_LEFT, BAR_RIGHT = -0.925, 8.325  # emitter and collector bars
BASE_LEFT, BASE_RIGHT = -0.975, 8.375  # base bar, y -1.26 to -1.02
EMITTER = (BAR_LEFT, -0.785, BAR_RIGHT, 0.77)
CENTRE = (BAR_LEFT + BAR_RIGHT) / 2

DEVICE = RIGHT - LEFT
PITCH = 2 * DEVICE + CHANNEL + GAP  # column pitch

# emitter ballast of each lower device, rsil standing under its emitter
BALLAST_W, BALLAST_L = 3.0, 2.2
# Each head gets a Metal1 to Metal3 pad 1.5 um deep with 24 vias a cut layer, so that 8 mA of
# peak current stays under 0.4 mA a via.
PAD_OVER = 0.5  # pad past the resistor's sides
PAD_IN, PAD_OUT = 0.45, 1.05  # pad from the head's inner edge into the body and outwards
# Emitter to ballast on Metal3 and Metal4, narrow where it crosses the b bus: 1.7 mA/um at 4 mA
LEAD = 2.4

# straps and buses
BUS = (BOTTOM - 1.9, BOTTOM - 0.6)  # b bus below the row
EMITTER_STRAP = 4.5  # e strap, Metal3 to Metal5
BAND = (1.3, 7.3)  # c band over the upper row, Metal3 to TopMetal1
FEED = (7.9, 8.7)  # vcb strap over the band
RAIL = (1.3, 3.7)  # middle node rail across the row
OVERHANG = 4.0  # e strap and c band past the row


def build(layout):
    cell = layout.create_cell("output_stage")
    npn = device(layout, "npn13G2", Nx=5)
    ballast = device(layout, "rsil", w=f"{BALLAST_W}u", l=f"{BALLAST_L}u")
    stopper = device(layout, "rsil", w="2u", l="1u")
    plate = device(layout, "rfcmim", w="10u", l="10u", wfeed="5u")

    lower_y = 0.0
    upper_y = lower_y + TOP + GAP - BOTTOM
    width = 2 * PITCH + 2 * DEVICE + CHANNEL

    # ballast row under the b bus, its top pads clear of the bus
    ballast_y = round((lower_y + BUS[0] - 0.3 - BALLAST_L - PAD_OUT) / 0.005) * 0.005
    top_pad = (ballast_y + BALLAST_L - PAD_IN, ballast_y + BALLAST_L + PAD_OUT)
    bottom_pad = (ballast_y - PAD_OUT, ballast_y + PAD_IN)
    strap = (bottom_pad[1] - EMITTER_STRAP, bottom_pad[1])

    # stopper over the vcb strap, plate over the stopper
    stopper_y = upper_y + FEED[1] + 0.6
    plate_y = stopper_y + 9.1
    ground_y = plate_y + 13.6

    for column in range(3):
        x0 = column * PITCH
        centre = x0 + DEVICE + CHANNEL / 2  # of the channel
        pair = (x0 - LEFT, x0 - LEFT + DEVICE + CHANNEL)

        for device_x in pair:
            lower = place(cell, npn, device_x, lower_y)
            upper = place(cell, npn, device_x, upper_y)

            # lower base down to the b bus at both ends of its bar
            for end in (BASE_LEFT, BASE_RIGHT - 1.3):
                rect(cell, "M1", *lower.box(end, BUS[0], end + 1.3, -1.02))
                cuts(cell, "M1", *lower.box(end, BUS[0], end + 1.3, BUS[1]))

            # lower emitter over the bus to its ballast
            cuts(cell, "M2", *lower.box(*EMITTER))
            resistor_x = device_x + CENTRE - BALLAST_W / 2
            pad_x = (resistor_x - PAD_OVER, resistor_x + BALLAST_W + PAD_OVER)
            place(cell, ballast, resistor_x, ballast_y)
            cuts(cell, "M3", device_x + CENTRE - LEAD / 2, top_pad[0], device_x + CENTRE + LEAD / 2, lower_y + EMITTER[1])
            for pad in (top_pad, bottom_pad):
                stack(cell, "M1", "M3", pad_x[0], pad[0], pad_x[1], pad[1])

            # middle node: lower collector to upper emitter in one Metal2 sheet
            rect(cell, "M1", *lower.box(BAR_LEFT, 1.01, BAR_RIGHT, 2.9))
            cuts(cell, "M1", *lower.box(BAR_LEFT, RAIL[0], BAR_RIGHT, 2.9))
            rect(cell, "M2", device_x + BAR_LEFT, lower_y + RAIL[0], device_x + BAR_RIGHT, upper_y + EMITTER[3])

            # upper collector up to the band
            rect(cell, "M1", *upper.box(BAR_LEFT, 1.01, BAR_RIGHT, 3.6))
            stack(cell, "M1", "M3", *upper.box(BAR_LEFT, 1.3, BAR_RIGHT, 3.6))

        # Both upper bases meet in the channel from the inner ends of their bars. The strap is
        # wide only outside the devices, because under a bar it would lie under the middle node.
        base = (upper_y - 2.4, upper_y - 1.02)
        rect(cell, "M1", pair[0] + BASE_RIGHT, base[0], pair[1] + BASE_LEFT, base[1])
        rect(cell, "M1", centre - 1.0, base[0], centre + 1.0, stopper_y - 0.07)
        cuts(cell, "M1", centre - 1.0, upper_y + FEED[0], centre + 1.0, upper_y + FEED[1])

        # Plate turned so that its top plate feed faces the stopper below it
        place(cell, stopper, centre - 1.0, stopper_y)
        bypass = place(cell, plate, centre + 5.0, plate_y, rotation=90)
        top_feed = bypass.box(-5.6, 2.5, -3.6, 7.5)
        rect(cell, "M1", centre - 1.0, stopper_y + 1.07, centre + 1.0, stopper_y + 3.0)
        stack(cell, "M1", "M3", centre - 1.0, stopper_y + 1.6, centre + 1.0, stopper_y + 3.0)
        rect(cell, "M3", centre - 1.0, stopper_y + 1.6, centre + 1.0, top_feed[3])
        stack(cell, "M3", "TM1", *top_feed)

        # bottom plate to the guard ring and vss
        rect(cell, "M5", *bypass.box(13.6, 2.5, 17.0, 7.5))
        stack(cell, "M1", "M5", *bypass.box(15.6, 2.5, 17.0, 7.5))
        rect(cell, "M1", *bypass.box(15.6, 1.5, 17.0, 8.5))

    # middle node rail across the columns
    rect(cell, "M2", 0.5, lower_y + RAIL[0], width, lower_y + RAIL[1])

    # b bus
    rect(cell, "M2", 0.5, lower_y + BUS[0], width, lower_y + BUS[1])

    # e strap over the ballasts' lower heads, out on both sides of the row
    stack(cell, "M3", "M5", -OVERHANG, strap[0], width + OVERHANG, strap[1])

    # c band, joined along its length since 24 mA leaves at its end
    stack(cell, "M3", "TM1", 0.5, upper_y + BAND[0], width + OVERHANG, upper_y + BAND[1])

    # vcb strap and vss rail over the plates
    rect(cell, "M2", 0.5, upper_y + FEED[0], width, upper_y + FEED[1])
    rect(cell, "M1", 0.5, ground_y, width + 0.5, ground_y + 2.0)

    # ports
    label(cell, "M2", "b", 1.5, lower_y + (BUS[0] + BUS[1]) / 2)
    label(cell, "M4", "c", width + OVERHANG / 2, upper_y + (BAND[0] + BAND[1]) / 2)
    label(cell, "M2", "vcb", 1.5, upper_y + (FEED[0] + FEED[1]) / 2)
    label(cell, "M2", "mid", 1.5, lower_y + (RAIL[0] + RAIL[1]) / 2)
    label(cell, "M4", "e", -OVERHANG / 2, (strap[0] + strap[1]) / 2)
    label(cell, "M4", "e", width + OVERHANG / 2, (strap[0] + strap[1]) / 2)
    label(cell, "M1", "vss", 1.5, ground_y + 1.0)
    return cell
