# driver: ten npn13G2 (Nx = 1) in a row under two Nx = 5 upper devices, with the base bypass beside them
from draw import cuts, device, label, place, rect, stack

GAP = 0.6  # between device rings

# npn13G2 in its own coordinates: lower (Nx = 1) and upper (Nx = 5)
LEFT, BOTTOM, TOP = -3.35, -3.33, 3.78
LOWER_RIGHT = 3.35
LOWER_BAR = (-0.925, 0.925)  # emitter and collector bars
LOWER_BASE = (-0.975, 0.975)
UPPER_RIGHT = 10.75
BAR_LEFT, BAR_RIGHT = -0.925, 8.325
BASE_LEFT, BASE_RIGHT = -0.975, 8.375
UPPER_PITCH = UPPER_RIGHT - LEFT + GAP

LOWER_COUNT = 10
LOWER_PITCH = LOWER_RIGHT - LEFT + GAP

# Stage-current straps, sized for 2 mA/um a layer on Metal2 to Metal4. The emitter strap and the
# collector band are Metal3 and Metal4 with vias all along, so both layers carry the current.
EMITTER = (-3.3, 0.9)  # e strap, 4.2 um
BAND = (1.3, 5.3)  # c band above the upper device, 4 um
RAIL = (1.3, 5.0)  # middle node under the row, 3.7 um
BUS = (BOTTOM - 1.9, BOTTOM - 0.6)  # b bus below the row
OVERHANG = 4.0  # e strap past the row on each side


def build(layout):
    cell = layout.create_cell("driver")
    lower = device(layout, "npn13G2", Nx=1)
    upper = device(layout, "npn13G2", Nx=5)
    stopper = device(layout, "rsil", w="5u", l="1u")
    plate = device(layout, "rfcmim", w="10.8u", l="10.8u", wfeed="5u")

    first = 0.0
    last = first + (LOWER_COUNT - 1) * LOWER_PITCH
    row_left, row_right = first + LEFT, last + LOWER_RIGHT
    centre = (first + last) / 2

    # lower row
    for index in range(LOWER_COUNT):
        device_x = first + index * LOWER_PITCH
        placed = place(cell, lower, device_x, 0.0)

        # base straight down to the b bus
        cuts(cell, "M1", *placed.box(LOWER_BASE[0], BUS[0], LOWER_BASE[1], BUS[1]))
        rect(cell, "M1", *placed.box(LOWER_BASE[0], BUS[1], LOWER_BASE[1], -1.02))

        # emitter up to the e strap
        cuts(cell, "M2", *placed.box(LOWER_BAR[0], -0.785, LOWER_BAR[1], 0.77))

        # collector onto the middle node rail
        rect(cell, "M1", *placed.box(LOWER_BAR[0], 1.01, LOWER_BAR[1], 2.9))
        cuts(cell, "M1", *placed.box(LOWER_BAR[0], RAIL[0], LOWER_BAR[1], 2.9))

    # upper devices side by side, centred over the row
    upper_x = round((centre - (UPPER_PITCH + BAR_LEFT + BAR_RIGHT) / 2) / 0.005) * 0.005
    upper_y = TOP + GAP - BOTTOM
    rect(cell, "M2", first + LOWER_BAR[0], RAIL[0], last + LOWER_BAR[1], RAIL[1])
    for index in range(2):
        top = place(cell, upper, upper_x + index * UPPER_PITCH, upper_y)

        # middle node: the rail under the row, widened to each upper emitter
        rect(cell, "M2", *top.box(BAR_LEFT, RAIL[0] - upper_y, BAR_RIGHT, 0.77))

        # collector up to the c band
        rect(cell, "M1", *top.box(BAR_LEFT, 1.01, BAR_RIGHT, 3.6))
        stack(cell, "M1", "M3", *top.box(BAR_LEFT, 1.3, BAR_RIGHT, 3.6))

    # c band over both, out to the right
    band_right = upper_x + UPPER_PITCH + UPPER_RIGHT + 2.0
    cuts(cell, "M3", upper_x + BAR_LEFT, upper_y + BAND[0], band_right, upper_y + BAND[1])

    # e strap, wide and out on both sides of the row
    cuts(cell, "M3", row_left - OVERHANG, EMITTER[0], row_right + OVERHANG, EMITTER[1])

    # b bus
    rect(cell, "M2", first + LOWER_BASE[0], BUS[0], last + LOWER_BASE[1], BUS[1])

    # Stopper left of the upper device, lying, so that base, stopper and plate feed sit in one line.
    # Its EXTBlock keeps GAP from the upper device's ring.
    upper_left = upper_x + LEFT
    stopper_x = upper_left - GAP - 0.53
    stopper_y = upper_y - 2.7
    place(cell, stopper, stopper_x, stopper_y, rotation=90)
    right_head = (stopper_x + 0.07, stopper_x + 0.33)
    left_head = (stopper_x - 1.33, stopper_x - 1.07)

    # Upper bases out to the stopper's right head, and joined between the devices. The strap is
    # wide only outside the devices, because under a bar it would lie under the middle node.
    base = (upper_y - 2.4, upper_y - 1.02)
    rect(cell, "M1", right_head[0], base[0], upper_x + BASE_LEFT, base[1])
    rect(cell, "M1", upper_x + BASE_RIGHT, base[0], upper_x + UPPER_PITCH + BASE_LEFT, base[1])

    # vcb pad on the base strap
    pad = (right_head[0], base[0] + 0.2, upper_left + 1.5, base[1])
    cuts(cell, "M1", *pad)

    # Plate mirrored, so that its top plate feed faces the stopper
    plate_right = left_head[0] - 2.3
    plate_x = plate_right - 5.63
    plate_y = RAIL[1] + GAP + 5.63
    bypass = place(cell, plate, plate_x, plate_y, rotation=180, mirror=True)

    # stopper's left head up to the top plate feed
    riser = (left_head[0] - 2.0, left_head[1])
    rect(cell, "M1", riser[0], stopper_y + 3.0, riser[1], stopper_y + 4.98)
    stack(cell, "M1", "M3", riser[0], stopper_y + 3.0, riser[0] + 1.7, stopper_y + 4.98)
    top_feed = bypass.box(-5.6, 2.5, -3.6, 7.5)
    rect(cell, "M3", riser[0], stopper_y + 3.0, riser[0] + 1.7, top_feed[3])
    rect(cell, "M3", top_feed[0], top_feed[1], riser[0] + 1.7, top_feed[3])
    stack(cell, "M3", "TM1", *top_feed)

    # bottom plate to the guard ring and vss
    rect(cell, "M5", *bypass.box(13.6, 2.5, 17.0, 7.5))
    stack(cell, "M1", "M5", *bypass.box(15.6, 2.5, 17.0, 7.5))
    rect(cell, "M1", *bypass.box(15.6, 1.5, 17.0, 8.5))
    ground = bypass.box(-5.6, 14.4, 16.4, 16.4)
    rect(cell, "M1", *ground)

    # ports
    label(cell, "M2", "b", centre, (BUS[0] + BUS[1]) / 2)
    label(cell, "M4", "c", band_right - 1.0, upper_y + (BAND[0] + BAND[1]) / 2)
    label(cell, "M2", "vcb", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    label(cell, "M2", "mid", first, (RAIL[0] + RAIL[1]) / 2)
    label(cell, "M4", "e", row_left - OVERHANG / 2, (EMITTER[0] + EMITTER[1]) / 2)
    label(cell, "M4", "e", row_right + OVERHANG / 2, (EMITTER[0] + EMITTER[1]) / 2)
    label(cell, "M1", "vss", (ground[0] + ground[2]) / 2, (ground[1] + ground[3]) / 2)
    return cell
