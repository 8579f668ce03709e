# wake_interlock: wake feeds and the release latch; its shunt detectors stand at the shunts in cascode_bias
from draw import Cap, Res, Row, Tap, draw_rows, label, nmos, pmos

PORTS = ["vcb1", "vcb2", "pgate", "det1_n", "det2_n", "nbias", "con", "coff", "released", "vcc", "vss"]


def build(layout):
    cell = layout.create_cell("wake_interlock")
    ground, supply = Tap("ptap1", "vss"), Tap("ntap1", "vcc")
    rows = [
        # latch hold
        Row([Res("rhigh", "held", "vcc", 0.5, 100, lying=True), Cap("vcc", "held", 8, 8)], gap=2.0, thick=False),

        # hv NMOS: set path, keeper and output
        Row([ground,
             nmos("held", "det1_n", "set_a", 8), nmos("set_a", "det2_n", "set_b", 8), nmos("set_b", "nbias", "vss", 8),
             nmos("set_a", "coff", "vss", 1), nmos("set_b", "coff", "vss", 1),
             nmos("held", "released", "vss", 1, l=4), nmos("released", "held", "vss", 8),
             ground]),

        # hv PMOS on VCC: wake feeds, reset, keeper and output
        Row([supply,
             pmos("feed1", "pgate", "vcc", 10, l=0.5), pmos("vcb1", "released", "feed1", 4),
             pmos("feed2", "pgate", "vcc", 10, l=0.5), pmos("vcb2", "released", "feed2", 4),
             supply,
             pmos("held", "con", "vcc", 2), pmos("held", "released", "vcc", 1, l=2), pmos("released", "held", "vcc", 8),
             supply], well="vcc"),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 0.6})
    for port in PORTS:
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
