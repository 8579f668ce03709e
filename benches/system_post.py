#!/usr/bin/env python3
"""Gain at 60 GHz of the system bench, read from $SIGNOFF_DIR/system.dat."""

import os
import sys
from pathlib import Path

import numpy

from benches.rfmeasure import MeasureError, gain_db, read_wrdata, tone

CARRIER_HZ = 60e9
SETTLE_S = 1e-9
RUN_AFTER_READY_S = 3e-9
POINTS_PER_PERIOD = 8


def ready_time(time, ready):
    """First rise of READY through half its final level."""
    top = ready[-1]
    if not top > 0.5:
        raise MeasureError(f"READY never rose (it ends at {top:.3g} V)")
    above = numpy.nonzero(ready >= top / 2)[0]
    index = above[0]
    if index == 0 or numpy.any(ready[index:] < top / 2):
        raise MeasureError("READY is high from the start or falls again, so the wake did not happen as planned")
    fraction = (top / 2 - ready[index - 1]) / (ready[index] - ready[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def measure(path):
    data = read_wrdata(path, ("v(rfsrc)", "v(rfout)", "v(ready)"))
    time = data["time"]
    ready = ready_time(time, data["v(ready)"])
    if time[-1] - ready < RUN_AFTER_READY_S * 0.97:
        raise MeasureError(f"READY rose at {ready * 1e9:.2f} ns, only {(time[-1] - ready) * 1e9:.2f} ns before the end of the run")
    carrier = time >= ready
    longest = numpy.max(numpy.diff(time[carrier]), initial=0.0)
    if longest > 1 / (POINTS_PER_PERIOD * CARRIER_HZ):
        raise MeasureError(f"a time step of {longest * 1e12:.2f} ps after READY is too coarse for the "
                           f"{CARRIER_HZ / 1e9:g} GHz carrier (at most {1e12 / (POINTS_PER_PERIOD * CARRIER_HZ):.2f} ps)")
    start = ready + SETTLE_S
    source = abs(tone(time, data["v(rfsrc)"], CARRIER_HZ, start, time[-1]))
    output = abs(tone(time, data["v(rfout)"], CARRIER_HZ, start, time[-1]))
    return ready, gain_db(source, output)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("system_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        ready, gain = measure(Path(os.environ["SIGNOFF_DIR"]) / "system.dat")
    except MeasureError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    print(f"ready_ns = {ready * 1e9:.4f}")
    print(f"gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
