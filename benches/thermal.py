#!/usr/bin/env python3
"""thermal: the output stage's lower devices at the awake operating point, and its current over temperature."""

import sys
from pathlib import Path

import numpy

from benches import sikpa_tb
from benches.sikpa_tb import BenchError

STAGE = "i(l.xdut.le3)"
MIDDLE = "v(xdut.xcore.mid2)"
# From hot to cold: the sweep then starts where the awake point is easiest to find, and each colder
# point starts from the one before. Started at -20 C, the fast corner's first point needed
# ngspice's transient fallback.
SWEEP_C = (85.0, -20.0, -2.5)


def lower_devices(probes):
    """Probes of the output stage's lower devices: every HBT whose collector is the stage's middle node."""
    found = [probe for probe in probes if probe[1] == MIDDLE]
    if len(found) < 2:
        raise BenchError(f"{len(found)} HBT has its collector on {MIDDLE}, where the output stage has several")
    return found


def run(settings, folder, devices):
    currents = [probe[3] for probe in devices]
    low, high, step = SWEEP_C
    body = ["rp1 rfin 0 50", "rp2 rfout 0 50", ".control", "set wr_singlescale", "set wr_vecnames",
            f"save {STAGE} {' '.join(currents)}", "op", *(f"print {vector}" for vector in currents),
            f"save {STAGE}", f"dc temp {low} {high} {step}", f"wrdata sweep.dat {STAGE}", ".endc"]
    log = sikpa_tb.run(folder, "thermal", sikpa_tb.deck("thermal: output stage devices and current over temperature", settings,
                                                        sikpa_tb.fixture("awake.inc", folder), *body))
    if "Transient op finished" in log:
        raise BenchError("the operating point converged only by ngspice's transient fallback")
    values = sikpa_tb.printed(log, currents)
    return numpy.array([values[vector] for vector in currents]), read_sweep(Path(folder) / "sweep.dat")


def read_sweep(path):
    """Temperatures and stage currents of the sweep, as wrdata wrote them, in sweep order."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [word.lower() for word in lines[0]] != ["temp-sweep", STAGE]:
        raise BenchError(f"{path} does not begin with the header temp-sweep {STAGE}")
    try:
        table = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not two numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} is not a table of two finite columns")
    return table[:, 0], table[:, 1]


def figures(device_currents, sweep):
    temperature, current = sweep
    low, high, step = SWEEP_C
    expected = int(round((high - low) / step)) + 1
    if len(temperature) != expected or abs(temperature[0] - low) > 1e-6 or abs(temperature[-1] - high) > 1e-6:
        raise BenchError(f"the temperature sweep holds {len(temperature)} points from {temperature[0]:g} to {temperature[-1]:g} C, "
                         f"where {expected} from {low:g} to {high:g} C were asked for")
    cold, hot = (0, -1) if temperature[0] < temperature[-1] else (-1, 0)
    if not numpy.all(device_currents > 0) or not numpy.all(current > 0):
        raise BenchError("a lower device or the stage carries no current")
    mean = float(numpy.mean(device_currents))
    fit = numpy.polyval(numpy.polyfit(temperature, current, 2), temperature)
    return {"device_mean_ma": 1e3 * mean,
            "device_spread_pct": max(0.0, 100 * (float(numpy.max(device_currents)) / mean - 1)),
            "device_low_pct": max(0.0, 100 * (1 - float(numpy.min(device_currents)) / mean)),
            "stage_cold_ma": 1e3 * float(current[cold]),
            "stage_hot_ma": 1e3 * float(current[hot]),
            "temp_kink_pct": 100 * float(numpy.max(abs(current - fit))) / float(numpy.mean(current))}


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        devices = lower_devices(sikpa_tb.amplifier_probes(settings))
        result = figures(*run(settings, folder, devices))
    except (BenchError, OSError) as error:
        print(f"thermal: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
