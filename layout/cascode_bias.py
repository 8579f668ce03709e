# cascode_bias: diode stack, VGS replica, followers with their shunts, wake boost and pull-downs; the wake
# interlock's shunt detectors stand beside the shunts, so that the shunt gates and the detector nodes stay short
from draw import Cap, Npn, Res, Row, Tap, draw_rows, label, nmos, pmos

PORTS = ["pgate", "vcb1", "vcb2", "vbe", "boost", "nbias", "det1_n", "det2_n", "con", "coff", "boff", "vcc", "vss"]


def detector_nmos(stage):
    """The wake interlock's shunt detector of one follower, with its inverter."""
    det = f"det{stage}"
    return [nmos(det, f"shunt_gate{stage}", "vss", 4), nmos(f"{det}_n", det, "vss", 1)]


def detector_pmos(stage):
    """The detector's reference, weak pull-up, park, hold while its cascode base is low, and inverter."""
    det = f"det{stage}"
    return [pmos(det, "pgate", "vcc", 1, l=0.5), pmos(det, "coff", "vcc", 1, l=4), pmos(det, "con", "vcc", 1),
            pmos(det, f"vcb{stage}", "vcc", 1, l=1), pmos(f"{det}_n", det, "vcc", 2)]


def build(layout):
    cell = layout.create_cell("cascode_bias")
    ground, supply = Tap("ptap1", "vss"), Tap("ntap1", "vcc")
    unit = dict(w=20, l=0.5, ng=2)  # pgate copy unit, as in bias_mirror
    sink = dict(w=5, l=1)  # nbias unit
    rows = [
        # long resistor, lying
        Row([Res("rsil", "stack_mid", "vbe", 1, 110, lying=True)], thick=False),

        # stack and boost feeds
        Row([ground, Npn("vbe", "vbe", "vss"), ground,
             Res("rhigh", "stack_top", "target", 2, 3.7), Res("rppd", "target", "stack_mid", 1, 5.75),
             Res("rppd", "vcc", "boost_top1", 2, 7), Res("rppd", "vcc", "boost_top2", 2, 7),
             Res("rhigh", "pulldown_gate", "coff", 0.5, 30), ground], thick=False),

        # NMOS: nbias units with dummies at the row ends, then the switches
        Row([ground, nmos("vss", "vss", "vss", **sink), nmos("nbias", "nbias", "vss", **sink),
             *(nmos("follower_gate", "nbias", "vss", **sink) for _ in range(2)),
             ground,
             nmos("shunt_gate1", "nbias", "vss", **sink), nmos("shunt_gate1", "nbias", "vss", **sink),
             nmos("shunt_gate2", "nbias", "vss", **sink), nmos("shunt_gate2", "nbias", "vss", **sink),
             nmos("nbias", "nbias", "vss", **sink), nmos("vss", "vss", "vss", **sink),
             ground,
             nmos("nbias", "coff", "vss", 1), nmos("vbe", "coff", "vss", 0.5, l=10),
             nmos("shunt_gate1", "coff", "vss", 1), nmos("shunt_gate2", "coff", "vss", 1), ground]),
        Row([ground, nmos("vcb1", "shunt_gate1", "vss", 10, ng=2), *detector_nmos(1), nmos("vcb1", "pulldown_gate", "vss", 8),
             nmos("boost_top1", "boost", "vcb1", 16, ng=2), ground,
             nmos("vcb2", "shunt_gate2", "vss", 10, ng=2), *detector_nmos(2), nmos("vcb2", "pulldown_gate", "vss", 8),
             nmos("boost_top2", "boost", "vcb2", 16, ng=2), ground,
             nmos("boost_n", "con", "boost_mid", 4), nmos("boost_mid", "boff", "vss", 4),
             nmos("boost", "boost_n", "vss", 2), nmos("pulldown_gate", "con", "vss", 2), ground,
             ground]),

        # PMOS: pgate copies in one row with dummies at its ends, then the replica with its followers
        Row([supply, pmos("vcc", "vcc", "vcc", **unit),
             pmos("vcb2", "pgate", "vcc", **unit), pmos("vcb1", "pgate", "vcc", **unit), pmos("target", "pgate", "vcc", **unit),
             supply, pmos("vcb2", "pgate", "vcc", 10, l=0.5), pmos("nbias", "pgate", "vcc", **unit), supply,
             *(pmos("target", "pgate", "vcc", **unit) for _ in range(2)),
             pmos("vcb1", "pgate", "vcc", **unit), pmos("vcb2", "pgate", "vcc", **unit),
             pmos("vcc", "vcc", "vcc", **unit), supply,
             pmos("stack_top", "pulldown_gate", "vcc", 10, ng=2), supply], well="vcc"),
        Row([supply, pmos("shunt_gate1", "follower_gate", "vcb1", 40, l=0.5, ng=2),
             pmos("follower_gate", "follower_gate", "target", 40, l=0.5, ng=2),
             pmos("shunt_gate2", "follower_gate", "vcb2", 40, l=0.5, ng=2), supply,
             pmos("follower_gate", "con", "vcc", 4),
             pmos("boost_n", "con", "vcc", 2), pmos("boost_n", "boff", "vcc", 2), pmos("boost", "boost_n", "vcc", 8, ng=2),
             supply, *detector_pmos(1), supply, *detector_pmos(2),
             supply], well="vcc"),

        # hold and pull-down capacitors
        Row([Cap("vbe", "vss", 26, 26), Cap("pulldown_gate", "vss", 11.5, 11.5)], gap=3.0, thick=False),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 0.6})

    for port in PORTS:
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
