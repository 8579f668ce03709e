#!/usr/bin/env python3
"""vcc_ramp: VCC ramped in under a sequencer that has already raised both enables."""

import os
import re
import sys
from pathlib import Path

import numpy

from benches import sikpa_tb
from benches.sikpa_tb import ROOT, BenchError
from benches.wake import BASES, STAGES, awake_point, crossing

RAMP_AT_S = 70e-9
RAMP_S = 20e-9
# the wake from the end of the ramp takes about 60 ns; the rest is margin for the end window
SETTLE_S = 130e-9
END_WINDOW_S = 10e-9
CURRENT_BAND = 0.05
BASE_BAND_V = 20e-3

# RST_N released after three clock edges with EN already high, so cb_en rises at about 40 ns and
# bias_en at about 60 ns, all with VCC still at 0 V.
STIMULUS = """vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl})
ven en_src 0 {vddl}
rp1 rfin 0 50
rp2 rfout 0 50"""
SUPPLY = "vvcc vcc_in 0 {vdd}"
# The clock stops low after its 65 ns fall, once both enables are up and before VCC moves. A step
# that ngspice rejects just after a clock edge stops d_cosim with a time reversal, and the stages
# start at no fixed phase of the clock here, unlike in the wake bench.
CLOCK = "vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)"
CLOCK_CYCLES = 7


def ramp_seconds():
    """The ramp time, 20 ns unless a hand run sets the parameter ramp_ns."""
    text = os.environ.get("SIGNOFF_RAMP_NS")
    if text is None:
        return RAMP_S
    try:
        value = float(text) * 1e-9
    except ValueError:
        raise BenchError(f"ramp_ns = {text} is not a number") from None
    if not 1e-9 <= value <= 10e-6:
        raise BenchError(f"ramp_ns = {text} is outside 1 ns to 10 us")
    return value


def circuit(folder, ramp):
    """The sequenced macro with its VCC source turned into the ramp."""
    supplies = (ROOT / "benches" / "supplies.inc").read_text()
    if supplies.count(SUPPLY) != 1:
        raise BenchError(f"benches/supplies.inc no longer holds the line '{SUPPLY}' that this bench ramps")
    supplies = supplies.replace(SUPPLY, f"vvcc vcc_in 0 pwl(0 0 {RAMP_AT_S * 1e9:g}n 0 {(RAMP_AT_S + ramp) * 1e9:g}n {{vdd}})")
    text, count = re.subn(r"(?im)^\.include\s+\S*supplies\.inc\s*$", lambda match: supplies, sikpa_tb.fixture("sequenced.inc", folder))
    if count != 1:
        raise BenchError("benches/sequenced.inc no longer includes supplies.inc once")
    if text.count(CLOCK) != 1:
        raise BenchError(f"benches/sequenced.inc no longer holds the clock '{CLOCK}' that this bench stops")
    points = []
    for cycle in range(CLOCK_CYCLES):
        start = cycle * 10
        points.append(f"{start}n 0 {start + 0.1:g}n {{vddl}} {start + 5:g}n {{vddl}} {start + 5.1:g}n 0")
    return text.replace(CLOCK, f"vclk clk_src 0 pwl({' '.join(points)})")


def transient(settings, folder, probes, ramp):
    stop = RAMP_AT_S + ramp + SETTLE_S
    vectors = ["v(vcc)", "v(cb_en)", "v(bias_en)", *STAGES.values(), *BASES.values(), *sikpa_tb.probe_vectors(probes)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
               f"tran 0.1n {stop * 1e9:g}n 0 0.2n", f"wrdata vcc_ramp.dat {' '.join(vectors)}", ".endc"]
    log = sikpa_tb.run(folder, "vcc_ramp", sikpa_tb.deck("vcc_ramp: VCC ramped in with both enables high", settings,
                                                         circuit(folder, ramp), STIMULUS, *control))
    if "Transient op finished" in log:
        raise BenchError("the operating point converged only by ngspice's transient fallback")
    data = sikpa_tb.load(folder, "vcc_ramp.dat", vectors)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {data['time'][-1] * 1e9:.1f} ns")
    return data


def figures(settings, settled, data, probes, ramp):
    time, vddl, vcc = data["time"], float(settings["vddl"]), float(settings["vdd"])
    if crossing(time, data["v(bias_en)"], vddl / 2) > RAMP_AT_S:
        raise BenchError("the sequencer had not raised bias_en before VCC started to rise")
    if numpy.max(abs(data["v(vcc)"][time <= RAMP_AT_S])) > 1e-3:
        raise BenchError("VCC was not at 0 V before its ramp")
    result = {}

    # whole run
    worst, where, when = sikpa_tb.vce_conducting(data, probes)
    if not where:
        raise BenchError("no HBT conducted during the run")
    print(f"note: highest conducting Vce {worst:.4f} V in {where} at {when * 1e9:.2f} ns", file=sys.stderr)
    result["vce_on_max_v"] = worst

    # awake at the end, against the awake operating point
    end = time >= time[-1] - END_WINDOW_S
    shares = {}
    for name, vector in STAGES.items():
        error = numpy.max(abs(data[vector][end] - settled[name])) / abs(settled[name])
        result[f"{name}_end_err_pct"] = 100 * error
        shares[name] = error / CURRENT_BAND
    error = max(numpy.max(abs(data[vector][end] - settled[name])) for name, vector in BASES.items())
    result["vcb_end_err_mv"] = 1e3 * error
    shares["vcb"] = error / BASE_BAND_V
    result["end_band_share"] = max(shares.values())

    # when the stages came on, after VCC reached 95 % of its value
    t_up = crossing(time, data["v(vcc)"], 0.95 * vcc)
    t_on = min(crossing(time, abs(data[vector]), 0.5 * abs(settled[name])) for name, vector in STAGES.items())
    result["vcc_up_ns"] = (t_up - RAMP_AT_S) * 1e9
    result["stage_on_ns"] = (t_on - RAMP_AT_S) * 1e9
    index = numpy.argmin(abs(time - t_on))
    result["vcb_stage_on_err_mv"] = 1e3 * max(abs(data[vector][index] - settled[name]) for name, vector in BASES.items())
    return result


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        ramp = ramp_seconds()
        probes = sikpa_tb.amplifier_probes(settings)
        settled = awake_point(settings, folder)
        data = transient(settings, folder, probes, ramp)
        result = figures(settings, settled, data, probes, ramp)
    except (BenchError, OSError) as error:
        print(f"vcc_ramp: {error}", file=sys.stderr)
        return 1
    print(f"hbts = {len(probes)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
