#!/usr/bin/env python3
"""wake: the 200 ns wake of sikpa under its sequencer, held against the awake operating point."""

import sys
from pathlib import Path

import numpy

from benches import sikpa_tb
from benches.rfmeasure import MeasureError, settling_error
from benches.sikpa_tb import BenchError

STAGES = {"i1": "i(l.xdut.le1)", "i2": "i(l.xdut.le3)"}
BASES = {"vcb1": "v(xdut.vcb1)", "vcb2": "v(xdut.xcore.vcb2)"}
SHIFTERS = [f"v(xdut.xcore.{node})" for node in ("con", "coff", "bon", "boff")]
EN_AT_S = 61e-9
STOP_S = 200e-9
SETTLED_AFTER_S = 100e-9
CURRENT_BAND = 0.05
BASE_BAND_V = 20e-3

# RST_N low for three cycles, asleep 30 ns more, EN 1 ns after the 60 ns clock edge
STIMULUS = """vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl})
ven en_src 0 pwl(0 0 61n 0 61.1n {vddl})
rp1 rfin 0 50
rp2 rfout 0 50"""

def awake_point(settings, folder):
    vectors = {**STAGES, **BASES}
    body = ["rp1 rfin 0 50", "rp2 rfout 0 50", ".control", "op",
            *(f"let op_{name} = {vector}" for name, vector in vectors.items()),
            "print " + " ".join(f"op_{name}" for name in vectors), ".endc"]
    log = sikpa_tb.run(folder, "wake_op", sikpa_tb.deck("wake: awake operating point", settings,
                                                         sikpa_tb.fixture("awake.inc", folder), *body))
    if "Transient op finished" in log:
        raise BenchError("the awake operating point converged only by ngspice's transient fallback")
    values = sikpa_tb.printed(log, [f"op_{name}" for name in vectors])
    return {name: values[f"op_{name}"] for name in vectors}


def transient(settings, folder, probes):
    vectors = ["v(en)", "v(cb_en)", "v(bias_en)", *STAGES.values(), *BASES.values(), *SHIFTERS, *sikpa_tb.probe_vectors(probes)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
               "tran 0.1n 200n 0 0.2n", f"wrdata wake.dat {' '.join(vectors)}", ".endc"]
    log = sikpa_tb.run(folder, "wake_tran", sikpa_tb.deck("wake: 200 ns from power-down", settings,
                                                          sikpa_tb.fixture("sequenced.inc", folder), STIMULUS, *control))
    return log, sikpa_tb.load(folder, "wake.dat", vectors)


def crossing(time, signal, level):
    above = numpy.nonzero(signal >= level)[0]
    if not len(above) or above[0] == 0:
        raise BenchError(f"the signal never rises through {level:.3g} V after the start")
    index = above[0]
    return time[index - 1] + (level - signal[index - 1]) / (signal[index] - signal[index - 1]) * (time[index] - time[index - 1])


def settle_time(time, signal, reference, band, start):
    """Time from start until the signal stays within reference +- band, or None if it ends outside."""
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2 or not numpy.all(numpy.isfinite(signal)):
        raise BenchError("the settling record is too short, uneven or holds a value that is not a number")
    if not time[0] <= start < time[-1]:
        raise BenchError(f"the settling window starts at {start:.4g} s, outside the record")
    outside = numpy.nonzero((abs(signal - reference) > band) & (time >= start))[0]
    if not len(outside):
        return 0.0
    index = outside[-1]
    if index == len(time) - 1:
        return None
    # last entry into the band, interpolated between the samples either side of it
    edge = reference + numpy.sign(signal[index] - reference) * band
    share = (edge - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


def figures(settings, settled, data, log, probes):
    time, vddl, vcc = data["time"], float(settings["vddl"]), float(settings["vdd"])
    t_en = crossing(time, data["v(en)"], vddl / 2)
    t_bias = crossing(time, data["v(bias_en)"], vddl / 2)
    t_settled = t_en + SETTLED_AFTER_S
    if time[-1] < t_settled + 10e-9:
        raise BenchError(f"the run ends {(time[-1] - t_en) * 1e9:.1f} ns after enable")
    before = time <= t_en
    result = {}
    try:
        for name, vector in STAGES.items():
            result[f"{name}_err_pct"] = 100 * settling_error(time, data[vector], settled[name], t_settled) / abs(settled[name])
        result["vcb_err_mv"] = 1e3 * max(settling_error(time, data[vector], settled[name], t_settled) for name, vector in BASES.items())
    except MeasureError as error:
        raise BenchError(str(error)) from None
    worst, where, when = sikpa_tb.vce_conducting(data, probes)
    result["vce_on_max_v"] = worst
    print(f"note: highest conducting Vce {worst:.4f} V in {where} at {when * 1e9:.2f} ns", file=sys.stderr)
    index = numpy.argmin(abs(time - t_bias))
    result["vcb_bias_en_err_mv"] = 1e3 * max(abs(data[vector][index] - settled[name]) for name, vector in BASES.items())
    result["start_stage_ua"] = 1e6 * max(numpy.max(abs(data[vector][before])) for vector in STAGES.values())
    result["start_vcb_mv"] = 1e3 * max(numpy.max(abs(data[vector][before])) for vector in BASES.values())
    result["start_shifter_pct"] = 100 * max(numpy.max(numpy.minimum(abs(data[vector][before]), abs(vcc - data[vector][before]))) / vcc
                                            for vector in SHIFTERS)
    settles = {name: settle_time(time, data[vector], settled[name], CURRENT_BAND * abs(settled[name]), t_en) for name, vector in STAGES.items()}
    bases = [settle_time(time, data[vector], settled[name], BASE_BAND_V, t_en) for name, vector in BASES.items()]
    settles["vcb"] = None if None in bases else max(bases)
    for name, value in settles.items():
        if value is None:
            print(f"note: {name} is still outside its band at the end of the run, so {name}_settle_ns is not printed", file=sys.stderr)
        else:
            result[f"{name}_settle_ns"] = 1e9 * value
    result["op_fallback"] = float("Transient op finished" in log)
    result["cb_en_ns"] = (crossing(time, data["v(cb_en)"], vddl / 2) - t_en) * 1e9
    result["bias_en_ns"] = (t_bias - t_en) * 1e9
    return result


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        probes = sikpa_tb.amplifier_probes(settings)
        settled = awake_point(settings, folder)
        log, data = transient(settings, folder, probes)
        result = figures(settings, settled, data, log, probes)
    except (BenchError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in settled.items():
        print(f"settled_{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
