# bias_mirror: IREF mirror, copy array, npn13G2 references, ballast and wake kick
from draw import Cap, Npn, Res, Row, Tap, draw_rows, label, nmos, pmos

PORTS = ["iref", "pgate", "bias1", "bias2", "con", "coff", "bon", "boff", "vcc", "vss"]

# Copy array, one letter a unit: A drives ref1 (driver, 36 units), B drives ref2 (output stage,
# 22 units), C is the copy line's own diode (2 units). The middle row reads the same both ways
# and the outer rows are each other's mirror, so all three letters share the array's centre.
OUTER = "ABAABABAABAABABAABAB"
MIDDLE = "ABAABAABACCABAABAABA"
DRAINS = {"A": "ref1", "B": "ref2", "C": "copy_gate"}
UNIT = dict(w=20, l=1, ng=2)


def copy_row(pattern, group=4):
    """Units with a dummy at each end and an n-well tap after every group of four."""
    supply = Tap("ntap1", "vcc")
    dummy = pmos("vcc", "vcc", "vcc", **UNIT)
    items = [supply, dummy]
    for start in range(0, len(pattern), group):
        if start:
            items.append(supply)
        items += [pmos(DRAINS[letter], "copy_gate", "vcc", **UNIT) for letter in pattern[start:start + group]]
    return Row(items + [dummy, supply], well="vcc")


def build(layout):
    assert MIDDLE == MIDDLE[::-1], "the middle copy row must be symmetric"
    cell = layout.create_cell("bias_mirror")
    ground, supply = Tap("ptap1", "vss"), Tap("ntap1", "vcc")
    mirror = dict(w=40, l=2, ng=4)
    rows = [
        # long resistors, lying, and the kick delay
        Row([Res("rppd", "ref2", "base2", 0.5, 100.8, lying=True)], thick=False),
        Row([Res("rppd", "ref1", "base1_tap", 0.5, 44.5, lying=True), Res("rhigh", "bon", "kick_late", 0.5, 30, lying=True),
             Cap("kick_late", "vss", 11.5, 11.5)], gap=2.0, thick=False),

        # references at the row ends: ref1 towards the driver, ref2 towards the output stage
        Row([ground, Npn("ref1", "base1", "vss"), Npn("ref1", "base1", "vss"), Npn("ref1", "base1", "vss"),
             Cap("ref1", "base1", 6, 6), Res("rppd", "base1_tap", "base1", 0.5, 5.5),
             Res("rppd", "ref1", "ballast1_tap", 0.5, 12.5), Res("rppd", "ballast1_tap", "bias1", 0.5, 1.5), ground,
             Res("rppd", "ref2", "bias2", 0.5, 8.3), Cap("ref2", "base2", 8, 8),
             Npn("ref2", "base2", "vss"), Npn("ref2", "base2", "vss"), Npn("ref2", "base2", "vss"), ground], thick=False),

        # switches, pull-downs and the kick
        Row([ground, nmos("pgate", "con", "pg_sink", 4), nmos("copy_gate", "con", "cp_sink", 16, ng=2),
             nmos("ref1", "coff", "vss", 2), nmos("ref2", "coff", "vss", 2),
             nmos("bias1", "boff", "vss", 2), nmos("bias2", "boff", "vss", 2), ground,
             nmos("kick_late", "boff", "vss", 1), nmos("kick", "boff", "vss", 1), nmos("kick", "kick_late", "vss", 1),
             nmos("ref1", "kick", "ballast1_tap", 20, ng=4), nmos("ref1", "kick", "base1_tap", 4), ground]),

        # IREF mirror: input, pgate and copy-line units about a centre tap, dummies at the ends
        Row([ground, nmos("vss", "vss", "vss", **mirror),
             nmos("cp_sink", "iref", "vss", **mirror), nmos("iref", "iref", "vss", **mirror), ground,
             nmos("pg_sink", "iref", "vss", **mirror), nmos("cp_sink", "iref", "vss", **mirror),
             nmos("vss", "vss", "vss", **mirror), ground]),

        # PMOS copy array
        copy_row(OUTER), copy_row(MIDDLE), copy_row(OUTER[::-1]),

        # pgate unit, parking switches and the kick's pull-up
        Row([supply, pmos("pgate", "pgate", "vcc", 20, l=0.5, ng=2), pmos("pgate", "con", "vcc", 2),
             pmos("copy_gate", "con", "vcc", 2), pmos("kick_mid", "boff", "vcc", 2), pmos("kick", "kick_late", "kick_mid", 2),
             supply], well="vcc"),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 2.0, "ref1": 1.2, "ref2": 1.2})
    for port in PORTS:
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
