#!/usr/bin/env python3
"""S21, worst S11 and S22, S21 tilt and least mu of the sparam bench, read from $SIGNOFF_DIR/sparam.dat.

The deck drives each port in turn with a 1 V ac EMF behind 50 ohm, the other port loaded by
50 ohm, and ends its .control section like this (sweep 1 to 110 GHz, steps of 1 GHz or less):

    set wr_singlescale
    set wr_vecnames
    ac lin 219 1g 110g
    alter vp1 acmag=0
    alter vp2 acmag=1
    ac lin 219 1g 110g
    let s11 = 2*ac1.v(p1) - 1
    let s21 = 2*ac1.v(p2)
    let s12 = 2*ac2.v(p1)
    let s22 = 2*ac2.v(p2) - 1
    wrdata sparam.dat s11 s21 s12 s22

which gives a header 'frequency s11 s11 s21 s21 s12 s12 s22 s22' and rows of the frequency
followed by the real and imaginary part of each vector.
"""

import math
import os
import sys
from pathlib import Path

import numpy
import skrf

from benches.rfmeasure import MeasureError, read_wrdata

GHZ = 1e9
SWEEP = (1 * GHZ, 110 * GHZ)
MATCH_BAND = (57 * GHZ, 64 * GHZ)
CENTRE = 60 * GHZ
MAX_STEP = 1 * GHZ
# Sweep ends and grid points are matched within this relative tolerance, since ngspice steps in floating point.
SLACK = 1e-6


def load(path):
    columns = read_wrdata(path, ("s11", "s21", "s12", "s22"), scale="frequency")
    frequency = columns["frequency"]
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1] = columns["s11"], columns["s12"]
    s[:, 1, 0], s[:, 1, 1] = columns["s21"], columns["s22"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name="sparam")


def check_sweep(frequency):
    low, high = SWEEP
    if frequency[0] > low * (1 + SLACK) or frequency[-1] < high * (1 - SLACK):
        raise MeasureError(f"the sweep runs from {frequency[0] / GHZ:.4g} to {frequency[-1] / GHZ:.4g} GHz "
                           f"and must cover {low / GHZ:g} to {high / GHZ:g} GHz")
    first = int(numpy.searchsorted(frequency, low * (1 + SLACK), side="right")) - 1
    last = int(numpy.searchsorted(frequency, high * (1 - SLACK)))
    step = numpy.max(numpy.diff(frequency[first:last + 1]))
    if step > MAX_STEP * (1 + SLACK):
        raise MeasureError(f"the sweep has a step of {step / GHZ:.4g} GHz; at most {MAX_STEP / GHZ:g} GHz is needed "
                           "so that a narrow peak of S11 or dip of mu is not missed")


def at(frequency, values, point):
    """Values at one frequency, linear in complex S between the neighbouring points."""
    upper = int(numpy.clip(numpy.searchsorted(frequency, point), 1, len(frequency) - 1))
    weight = (point - frequency[upper - 1]) / (frequency[upper] - frequency[upper - 1])
    return (1 - weight) * values[upper - 1] + weight * values[upper]


def band(frequency, s, low, high):
    """The points inside [low, high], with the band edges added where no point falls on them."""
    inside = (frequency >= low * (1 - SLACK)) & (frequency <= high * (1 + SLACK))
    parts = [s[inside]]
    for edge in (low, high):
        if not numpy.any(numpy.abs(frequency - edge) <= edge * SLACK):
            parts.append(at(frequency, s, edge)[numpy.newaxis])
    return numpy.concatenate(parts)


def mu(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - numpy.abs(s11) ** 2) / (numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21))


def db(values):
    return 20 * numpy.log10(numpy.abs(values))


def figures(network):
    frequency = network.f
    check_sweep(frequency)
    s = network.s

    # S21 at 60 GHz
    s21 = s[:, 1, 0]
    nearest = int(numpy.argmin(numpy.abs(frequency - CENTRE)))
    if abs(frequency[nearest] - CENTRE) <= CENTRE * SLACK:
        s21_60g = s21[nearest]
    else:
        s21_60g = at(frequency, s21, CENTRE)
        below = int(numpy.searchsorted(frequency, CENTRE)) - 1
        neighbours = db(s21[below:below + 2])
        if abs(neighbours[1] - neighbours[0]) > 0.1:
            print(f"note: no point at 60 GHz, so S21 is interpolated between {frequency[below] / GHZ:.4g} GHz "
                  f"({neighbours[0]:.3f} dB) and {frequency[below + 1] / GHZ:.4g} GHz ({neighbours[1]:.3f} dB)", file=sys.stderr)

    worst_s11 = numpy.max(numpy.abs(band(frequency, s[:, 0, 0], *MATCH_BAND)))
    worst_s22 = numpy.max(numpy.abs(band(frequency, s[:, 1, 1], *MATCH_BAND)))
    s21_in_band = db(band(frequency, s21, *MATCH_BAND))
    least_mu = numpy.min(mu(band(frequency, s, *SWEEP)))

    result = {"s21_60g_db": float(db(s21_60g)), "s11_max_57_64g_db": float(db(worst_s11)), "mu_min_1_110g": float(least_mu),
              "s22_max_57_64g_db": float(db(worst_s22)),
              "s21_tilt_57_64g_db": float(numpy.max(s21_in_band) - numpy.min(s21_in_band))}
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; it names the run folder that holds sparam.dat", file=sys.stderr)
        return 1
    try:
        with numpy.errstate(divide="ignore", invalid="ignore"):
            result = figures(load(Path(folder) / "sparam.dat"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
