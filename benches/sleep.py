#!/usr/bin/env python3
"""sleep: sikpa put to sleep from awake, by EN and by RST_N, with every conducting HBT's Vce watched."""

import sys
from pathlib import Path

from benches import sikpa_tb
from benches.sikpa_tb import BenchError
from benches.wake import crossing

SLEEP_AT_S = 161e-9
TERMINATIONS = "rp1 rfin 0 50\nrp2 rfout 0 50"
# Awake from 31 ns, then each case acts 1 ns after the 160 ns clock edge.
CASES = {
    "en": ("vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl})", "ven en_src 0 pwl(0 0 31n 0 31.1n {vddl} 161n {vddl} 161.1n 0)", 230e-9),
    "reset": ("vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl} 161n {vddl} 161.1n 0)", "ven en_src 0 pwl(0 0 31n 0 31.1n {vddl})", 200e-9),
    "reset_late_bias": ("vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl} 161n {vddl} 161.1n 0)",
                        "ven en_src 0 pwl(0 0 31n 0 31.1n {vddl})", 200e-9),
}
# Three kit delay cells put bias_en about 1 ns behind cb_en (0.9 ns fast, 1.4 ns slow).
LATE_BIAS = """xdly1 bias_d1 bias_seq vddl 0 sg13g2_dlygate4sd3_1
xdly2 bias_d2 bias_d1 vddl 0 sg13g2_dlygate4sd3_1
xdly3 bias_d3 bias_d2 vddl 0 sg13g2_dlygate4sd3_1
xbuf_bias bias_en bias_d3 vddl 0 sg13g2_buf_1"""


def run_case(settings, folder, name, probes):
    reset, enable, stop = CASES[name]
    circuit = sikpa_tb.fixture("sequenced.inc", folder)
    if name == "reset_late_bias":
        if "xbuf_bias bias_en bias_seq vddl 0 sg13g2_buf_1" not in circuit:
            raise BenchError("sequenced.inc no longer has the bias_en buffer that this case delays")
        circuit = circuit.replace("xbuf_bias bias_en bias_seq vddl 0 sg13g2_buf_1", LATE_BIAS)
    vectors = ["v(cb_en)", "v(bias_en)", *sikpa_tb.probe_vectors(probes)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
               f"tran 0.1n {stop * 1e9:g}n 0 0.2n", f"wrdata sleep_{name}.dat {' '.join(vectors)}", ".endc"]
    sikpa_tb.run(folder, f"sleep_{name}", sikpa_tb.deck(f"sleep: {name}", settings, circuit, reset, enable, TERMINATIONS, *control))
    data = sikpa_tb.load(folder, f"sleep_{name}.dat", vectors)
    vddl = float(settings["vddl"])
    if crossing(data["time"], data["v(bias_en)"], vddl / 2) > SLEEP_AT_S:
        raise BenchError(f"case {name}: the amplifier was not awake before it was put to sleep")
    return data


def falling(time, signal, level, after):
    inside = (time >= after) & (signal <= level)
    if not inside.any():
        raise BenchError(f"the signal never falls through {level:.3g} V after {after * 1e9:.1f} ns")
    return time[inside.argmax()]


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        probes = sikpa_tb.amplifier_probes(settings)
        vddl = float(settings["vddl"])
        figures = {}
        for name in CASES:
            data = run_case(settings, folder, name, probes)
            worst, where, when = sikpa_tb.vce_conducting(data, probes, start=SLEEP_AT_S)
            figures[f"vce_{name}_v"] = worst
            print(f"note: {name}: highest conducting Vce {worst:.4f} V in {where} at {when * 1e9:.2f} ns", file=sys.stderr)
            if name == "reset_late_bias":
                time = data["time"]
                figures["bias_lag_ns"] = 1e9 * (falling(time, data["v(bias_en)"], vddl / 2, SLEEP_AT_S)
                                                - falling(time, data["v(cb_en)"], vddl / 2, SLEEP_AT_S))
    except (BenchError, OSError) as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    figures["vce_on_max_v"] = max(value for name, value in figures.items() if name.startswith("vce_"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
