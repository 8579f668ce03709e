# Stage feeds: each stage's base ballast, base pull-down and base sense, its cascode-base bypass and
# its middle-node precharge, drawn at the stage that they serve. The schematic keeps them in
# bias_mirror, cascode_bias and pd_switches; here they sit beside the stage so that its base, its
# cascode base and its middle node stay short, and the long straps of the core carry the
# reference, vbe, boost, base_off and lines_low instead.
from draw import Cap, Res, Row, Tap, draw_rows, label, nmos

# Base feeds (rppd w, l) and base pull-downs (w, ng) of bias_mirror.sp: a 4 k feed for the driver
# and a 0.3 k feed for the output stage
FEEDS = {
    "driver_feed": dict(base="bias1", reference="ref1", ballast=(0.5, 7.7), pulldown=(6, 2),
                        cascode="vcb1", bypass="bypass1", middle="mid1"),
    "stage_feed": dict(base="b", reference="ref2", ballast=(1, 0.9), pulldown=(32, 4),
                       cascode="vcb2", bypass="bypass2", middle="mid2"),
}


def build(layout, name):
    feed = FEEDS[name]
    base, middle, cascode = feed["base"], feed["middle"], feed["cascode"]
    cell = layout.create_cell(name)
    ground = Tap("ptap1", "vss")
    rows = [
        # base pull-down, base sense and precharge follower, nearest the stage
        Row([ground, nmos(base, "base_off", "vss", feed["pulldown"][0], ng=feed["pulldown"][1]),
             nmos("lines_low", base, "vss", 10, ng=2),
             nmos("vcc", "boost", middle, 1), ground]),

        # ballast and bypass feed
        Row([ground, Res("rppd", feed["reference"], base, *feed["ballast"]),
             Res("rppd", cascode, feed["bypass"], 2, 3), ground], thick=False),

        # precharge resistor, lying
        Row([Res("rppd", "vbe", middle, 1, 57, lying=True)], thick=False),

        # bypass plate of the cascode base
        Row([Cap(feed["bypass"], "vss", 35, 35)], thick=False),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 0.6, cascode: 0.6})
    for port in (base, feed["reference"], "base_off", "lines_low", cascode, "vbe", "boost", middle, "vcc", "vss"):
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
