#!/usr/bin/env python3
"""corewake: the drawn core in the amplifier, through its enable edges, with every HBT's Vce watched."""

import sys
from pathlib import Path

from benches import sikpa_tb
from benches.sikpa_tb import ROOT, BenchError

STOP_S = 380e-9

# Wake and sleep in the sequencer's order (cb_en, then bias_en two cycles later, and back), then
# a second wake ended by both enables at once, as RST_N does.
ENABLES = """vcb cb_src 0 pwl(0 0 30n 0 30.1n {vddl} 150n {vddl} 150.1n 0 200n 0 200.1n {vddl} 300n {vddl} 300.1n 0)
vbias bias_src 0 pwl(0 0 50n 0 50.1n {vddl} 130n {vddl} 130.1n 0 220n 0 220.1n {vddl} 300n {vddl} 300.1n 0)
rcb cb_src cb_in 50
rbias bias_src bias_in 50
xbuf_cb cb_en cb_in vddl 0 sg13g2_buf_1
xbuf_bias bias_en bias_in vddl 0 sg13g2_buf_1
xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa
rp1 rfin 0 50
rp2 rfout 0 50"""


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        probes = sikpa_tb.amplifier_probes(settings)
        vectors = ["v(cb_en)", "v(bias_en)", *sikpa_tb.probe_vectors(probes)]
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                   f"tran 0.1n {STOP_S * 1e9:g}n 0 0.2n", f"wrdata corewake.dat {' '.join(vectors)}", ".endc"]
        # The driver stays a schematic here, so the deck brings its cell; the core comes extracted.
        circuit = [f".include {ROOT}/cells/sikpa.sp", f".include {ROOT}/cells/driver.sp",
                   f".include {ROOT}/benches/supplies.inc"]
        log = sikpa_tb.run(folder, "corewake", sikpa_tb.deck("corewake: enable edges of the core", settings,
                                                             *circuit, ENABLES, *control))
        if "Transient op finished" in log:
            raise BenchError("the asleep operating point converged only by ngspice's transient fallback")
        data = sikpa_tb.load(folder, "corewake.dat", vectors)
        if data["time"][-1] < STOP_S * 0.999:
            raise BenchError(f"the run stopped at {data['time'][-1] * 1e9:.1f} ns")
        worst, where, when = sikpa_tb.vce_conducting(data, probes)
        if not where:
            raise BenchError("no HBT conducted during the run")
    except (BenchError, OSError) as error:
        print(f"corewake: {error}", file=sys.stderr)
        return 1
    print(f"note: highest conducting Vce {worst:.4f} V in {where} at {when * 1e9:.2f} ns", file=sys.stderr)
    print(f"hbts = {len(probes)}")
    print(f"vce_on_max_v = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
