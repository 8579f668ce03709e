# pd_switches: level shifters, bias enables, stage-base hold, reference enables and the shutdown interlock; the line
# sense is drawn at the stages
from draw import Cap, Mos, Res, Row, Tap, draw_rows, label, nmos, pmos

PORTS = ["cb_en", "bias_en", "lines_low", "released", "con", "coff", "bon", "boff", "base_off", "ahead_n", "ref_off",
         "vddl", "vcc", "vss"]


def build(layout):
    cell = layout.create_cell("pd_switches")
    ground, supply = Tap("ptap1", "vss"), Tap("ntap1", "vcc")
    rows = [
        # latch holds, lying
        Row([Res("rhigh", "vss", "cb_hv", 0.5, 100, lying=True)], thick=False),
        Row([Res("rhigh", "vss", "bias_hv", 0.5, 100, lying=True)], thick=False),

        # hv NMOS: shifter pull-downs, enables, con gate
        Row([ground,
             nmos("cb_hv_n", "cb_en", "vss", 12, ng=2), nmos("cb_hv", "cb_inv", "vss", 6),
             nmos("bias_hv_n", "bias_en", "vss", 6), nmos("bias_hv", "bias_inv", "vss", 6),
             ground,
             nmos("bon", "bias_hv_n", "vss", 2), nmos("boff", "bias_hv", "vss", 2),
             ground,
             nmos("con", "cb_hv_n", "con_mid", 4), nmos("con_mid", "lines_low", "vss", 4),
             nmos("coff", "con", "vss", 2),
             ground]),
        # hv PMOS on VCC
        Row([supply,
             pmos("cb_hv_n", "cb_hv", "vcc", 1), pmos("cb_hv", "cb_hv_n", "vcc", 1),
             pmos("bias_hv_n", "bias_hv", "vcc", 1), pmos("bias_hv", "bias_hv_n", "vcc", 1),
             pmos("bon", "bias_hv_n", "vcc", 4), pmos("boff", "bias_hv", "vcc", 4),
             supply,
             pmos("lines_low", "cb_hv", "vcc", 1, l=1), pmos("lines_low", "con", "vcc", 1),
             pmos("con", "cb_hv_n", "vcc", 8), pmos("con", "lines_low", "vcc", 4),
             pmos("coff", "con", "vcc", 4),
             supply], well="vcc"),
        # lv inverters on VDDL
        Row([ground,
             Mos("nmos", "cb_inv", "cb_en", "vss", 0.5, 0.13), Mos("nmos", "bias_inv", "bias_en", "vss", 0.5, 0.13),
             ground], thick=False),
        Row([Tap("ntap1", "vddl"),
             Mos("pmos", "cb_inv", "cb_en", "vddl", 1, 0.13), Mos("pmos", "bias_inv", "bias_en", "vddl", 1, 0.13),
             Tap("ntap1", "vddl")], well="vddl", thick=False),

        # hv NMOS: stage-base hold and reference enables
        Row([ground,
             nmos("held", "released", "vss", 1), nmos("base_off", "bon", "base_off_mid", 4),
             nmos("base_off_mid", "released", "vss", 4), nmos("base_off_mid", "coff", "vss", 1),
             ground,
             nmos("ahead", "bias_late_n", "vss", 1), nmos("ahead", "released", "vss", 1), nmos("ahead_n", "ahead", "vss", 2),
             nmos("ref_off", "con", "ref_off_mid", 8), nmos("ref_off_mid", "ahead_n", "vss", 8),
             ground]),
        # hv PMOS on VCC
        Row([supply,
             pmos("held", "released", "vcc", 1), pmos("base_off", "bon", "vcc", 4), pmos("base_off", "released", "vcc", 4),
             supply,
             pmos("ahead_mid", "bias_late_n", "vcc", 2), pmos("ahead", "released", "ahead_mid", 2),
             pmos("ahead_n", "ahead", "vcc", 4),
             pmos("ref_off", "con", "vcc", 4), pmos("ref_off", "ahead_n", "vcc", 4),
             supply], well="vcc"),

        # delay of bias_hv_n for the reference enables
        Row([Res("rhigh", "bias_hv_n", "bias_late_n", 0.5, 30, lying=True), Cap("bias_late_n", "vss", 8, 8)], gap=2.0,
            thick=False),
    ]
    spots = draw_rows(cell, rows, widths={"vss": 0.6, "vcc": 0.6})
    for port in PORTS:
        metal, x, y = spots[port][0]
        label(cell, metal, port, x, y, size=0.3)
    return cell
