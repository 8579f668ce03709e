# output_stage: three npn13G2 cascode columns, two lower devices under each upper one, with the base bypass
from draw import cuts, device, label, place, rect, stack

CHANNEL = 4.5  # base feed and stopper left of each column
GAP = 0.6  # between device rings

# npn13G2 in its own coordinates: upper (Nx = 10) and lower (Nx = 5)
LEFT, RIGHT, BOTTOM, TOP = -3.35, 20.0, -3.33, 3.78
BAR_LEFT, BAR_RIGHT = -0.925, 17.575
LOWER_RIGHT = 10.75
LOWER_EMITTER = (-0.925, -0.785, 8.325, 0.77)
LOWER_BAR_RIGHT = 8.325
LOWER_PITCH = LOWER_RIGHT - LEFT + GAP  # the two lower devices of a column
PITCH = CHANNEL + LOWER_PITCH + LOWER_RIGHT - LEFT + GAP  # column pitch


def build(layout):
    cell = layout.create_cell("output_stage")
    npn = device(layout, "npn13G2", Nx=10)
    half = device(layout, "npn13G2", Nx=5)
    stopper = device(layout, "rsil", w="2u", l="1u")
    plate = device(layout, "rfcmim", w="10u", l="10u", wfeed="5u")

    lower_y = 0.0
    upper_y = lower_y + TOP + GAP - BOTTOM
    band = (upper_y + 1.3, upper_y + 7.3)  # collector band
    feed = (upper_y + 7.9, upper_y + 8.7)  # vcb strap
    plate_y = feed[1] + 0.6 + 5.63
    width = 2 * PITCH + CHANNEL + LOWER_PITCH + LOWER_RIGHT - LEFT
    ground_y = plate_y + 13.6

    for column in range(3):
        x0 = column * PITCH
        device_x = x0 + CHANNEL - LEFT
        upper = place(cell, npn, device_x, upper_y)
        for pair in range(2):
            lower = place(cell, half, device_x + pair * LOWER_PITCH, lower_y)

            # lower base down to the b bus below the row
            rect(cell, "M1", *lower.box(-0.975, -1.6, LOWER_BAR_RIGHT + 0.05, -1.02))
            for end in (-0.975, LOWER_BAR_RIGHT - 1.25):
                rect(cell, "M1", *lower.box(end, BOTTOM - 1.9, end + 1.3, -1.02))
                cuts(cell, "M1", *lower.box(end, BOTTOM - 1.9, end + 1.3, BOTTOM - 0.6))

            # lower emitter up to the e strap
            cuts(cell, "M2", *lower.box(*LOWER_EMITTER))

            # lower collector onto the middle node sheet
            rect(cell, "M1", *lower.box(BAR_LEFT, 1.01, LOWER_BAR_RIGHT, 2.9))
            cuts(cell, "M1", *lower.box(BAR_LEFT, 1.3, LOWER_BAR_RIGHT, 2.9))
            rect(cell, "M2", *lower.box(BAR_LEFT, 1.3, LOWER_BAR_RIGHT, 2.9))

        # middle node: both lower collectors to the upper emitter in one Metal2 sheet
        rect(cell, "M2", device_x + BAR_LEFT, lower_y + 1.3, device_x + LOWER_PITCH + LOWER_BAR_RIGHT, upper_y + 0.77)

        # upper base out to the feed channel; a narrow strap keeps it off the middle node sheet
        rect(cell, "M1", x0 + 0.5, upper_y - 2.4, device_x - 0.975, upper_y - 1.02)
        rect(cell, "M1", *upper.box(-0.975, -1.26, 17.625, -1.02))

        # upper collector up to the band
        rect(cell, "M1", *upper.box(BAR_LEFT, 1.01, BAR_RIGHT, 3.6))
        stack(cell, "M1", "M3", *upper.box(BAR_LEFT, 1.3, BAR_RIGHT, 3.6))

        # stopper and bypass plate at the upper base
        plate_x = device_x + LEFT + 1.0 + 5.63
        bypass = place(cell, plate, plate_x, plate_y)
        resistor_y = plate_y + 2.0
        resistor = place(cell, stopper, x0 + 0.5, resistor_y)
        rect(cell, "M1", x0 + 0.5, upper_y - 2.4, x0 + 2.5, resistor_y - 0.07)
        cuts(cell, "M1", x0 + 0.5, feed[0], x0 + 2.5, feed[1])

        # stopper to the top plate feed
        rect(cell, "M1", x0 + 0.5, resistor_y + 1.07, x0 + 2.5, plate_y + 5.0)
        stack(cell, "M1", "M3", x0 + 0.5, plate_y + 3.5, x0 + 2.5, plate_y + 5.0)
        top_feed = bypass.box(-5.6, 2.5, -3.6, 7.5)
        rect(cell, "M3", x0 + 0.5, plate_y + 3.5, top_feed[2], plate_y + 6.5)
        stack(cell, "M3", "TM1", *top_feed)

        # bottom plate to the guard ring and vss
        rect(cell, "M5", *bypass.box(13.6, 2.5, 17.0, 7.5))
        stack(cell, "M1", "M5", *bypass.box(15.6, 2.5, 17.0, 7.5))
        rect(cell, "M1", *bypass.box(15.6, 1.5, 17.0, 8.5))

    # middle node rail across the columns
    rect(cell, "M2", 0.5, lower_y + 1.3, width, lower_y + 3.7)

    # b bus
    rect(cell, "M2", 0.5, lower_y + BOTTOM - 1.9, width, lower_y + BOTTOM - 0.6)

    # e strap, wide and out on both sides of the row
    # Metal3 to Metal5 joined along the whole row: 12 mA leaves at each end, 0.95 mA/um a metal.
    stack(cell, "M3", "M5", -4.0, lower_y - 3.3, width + 4.0, lower_y + 0.9)

    # c band
    # Metal3 to TopMetal1 joined along the band, since 24 mA leaves at its end: 4 mA/um on Metal3 alone.
    stack(cell, "M3", "TM1", 0.5, band[0], width + 4.0, band[1])

    # vcb strap and vss rail over the plates
    rect(cell, "M2", 0.5, feed[0], width, feed[1])
    rect(cell, "M1", 0.5, ground_y, width + 0.5, ground_y + 2.0)

    # ports
    label(cell, "M2", "b", 1.5, lower_y + BOTTOM - 1.25)
    label(cell, "M4", "c", width + 2.25, (band[0] + band[1]) / 2)
    label(cell, "M2", "vcb", 1.5, (feed[0] + feed[1]) / 2)
    label(cell, "M2", "mid", 1.5, lower_y + 2.5)
    label(cell, "M4", "e", -2.25, lower_y - 1.2)
    label(cell, "M4", "e", width + 2.25, lower_y - 1.2)
    label(cell, "M1", "vss", 1.5, ground_y + 1.0)
    return cell
