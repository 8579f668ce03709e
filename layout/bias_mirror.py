# bias_mirror: IREF mirror, copy array, npn13G2 references near their stages' densities and start kick
from draw import Cap, Npn, Res, Row, Tap, draw_rows, label, nmos, pmos

PORTS = ["iref", "pgate", "ref1", "ref2", "con", "ahead_n", "ref_off", "vcc", "vss"]

# Copy array, one letter a unit: A drives ref1 (driver, 12 units), B drives ref2 (output stage,
# 16 units), C is the copy line's own diode (2 units). Both rows read the same both ways, so all
# three letters share the array's centre; the taps split each row 5-5-5 about that centre.
COPIES = "BABABABCBABABAB"
GROUPS = (5, 5, 5)
DRAINS = {"A": "ref1", "B": "ref2", "C": "copy_gate"}
UNIT = dict(w=20, l=1, ng=2)

# References of each stage: device count, emitter rsil (w, l) and base rppd (w, l), driver first
REFERENCES = (2, 2)
EMITTER = ((5, 20), (5, 13.7))
BASE = ((0.5, 98), (0.5, 11))


def copy_row(pattern):
    supply = Tap("ntap1", "vcc")
    dummy = pmos("vcc", "vcc", "vcc", **UNIT)
    items, start = [supply, dummy], 0
    for number, size in enumerate(GROUPS):
        if number:
            items.append(supply)
        items += [pmos(DRAINS[letter], "copy_gate", "vcc", **UNIT) for letter in pattern[start:start + size]]
        start += size
    return Row(items + [dummy, supply], well="vcc")


def build(layout):
    assert COPIES == COPIES[::-1] and sum(GROUPS) == len(COPIES), "the copy rows must be symmetric"
    cell = layout.create_cell("bias_mirror")
    ground, supply = Tap("ptap1", "vss"), Tap("ntap1", "vcc")
    mirror = dict(w=40, l=2, ng=4)
    driver = [Npn("ref1", "base1", "emit1") for _ in range(REFERENCES[0])]
    stage = [Npn("ref2", "base2", "emit2") for _ in range(REFERENCES[1])]
    rows = [
        # references along the bottom at the row ends, ref2 next to the output stage; the base
        # feeds and base pull-downs are drawn at the stages (layout/feeds.py)
        Row([ground, *driver, Cap("ref1", "base1", 5, 5), ground, Cap("ref2", "base2", 5, 5), *stage, ground], thick=False),

        # emitter and base resistors of the references, lying
        Row([Res("rsil", "emit1", "vss", *EMITTER[0], lying=True), Res("rsil", "emit2", "vss", *EMITTER[1], lying=True),
             Res("rppd", "ref2", "base2", *BASE[1], lying=True)], gap=2.0, thick=False),
        Row([Res("rppd", "ref1", "base1", *BASE[0], lying=True)], thick=False),

        # switches, pull-downs and the start kick
        Row([ground, nmos("pgate", "con", "pg_sink", 4), nmos("copy_gate", "con", "cp_sink", 16, ng=2),
             nmos("ref1", "ref_off", "vss", 2), nmos("ref2", "ref_off", "vss", 2), ground,
             nmos("start_late", "ref_off", "vss", 1), nmos("start", "ref_off", "vss", 1), nmos("start", "start_late", "vss", 1),
             nmos("ref1", "start", "base1", 2), nmos("ref2", "start", "base2", 2), ground]),

        # IREF mirror: input, pgate and copy-line units about a centre tap, dummies at the ends
        Row([ground, nmos("vss", "vss", "vss", **mirror),
             nmos("cp_sink", "iref", "vss", **mirror), nmos("iref", "iref", "vss", **mirror), ground,
             nmos("pg_sink", "iref", "vss", **mirror), nmos("cp_sink", "iref", "vss", **mirror),
             nmos("vss", "vss", "vss", **mirror), ground]),

        # PMOS copy array
        copy_row(COPIES), copy_row(COPIES),

        # start kick delay, away from the reference bases
        Row([Res("rhigh", "con", "start_late", 0.5, 30, lying=True), Cap("start_late", "vss", 11.5, 11.5)], gap=2.0, thick=False),

        # pgate unit, parking switches and the start kick's pull-up
        Row([supply, pmos("pgate", "pgate", "vcc", 20, l=0.5, ng=2), pmos("pgate", "con", "vcc", 2),
             pmos("copy_gate", "con", "vcc", 2), pmos("copy_gate", "ahead_n", "vcc", 16, ng=2),
             pmos("start_mid", "ref_off", "vcc", 2), pmos("start", "start_late", "start_mid", 2),
             supply], well="vcc"),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 2.0, "ref1": 1.2, "ref2": 1.2})
    for port in PORTS:
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
