"""Waveform and tone measurements shared by the RF benches."""

import math
import sys
from pathlib import Path

import numpy

LOAD_OHM = 50.0
CONDUCTING_A = 1e-6

# Fewer raw samples than this per period of the measured tone is treated as aliased.
MIN_SAMPLES_PER_PERIOD = 8
GRID_POINTS_PER_PERIOD = 64

# Resampling a transient leaves spurious products near -110 dBc, so a product more than 100 dB below
# its tone is refused rather than read as distortion.
IM3_FLOOR_DBC = 100


class MeasureError(Exception):
    pass


def read_wrdata(path, names=(), scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    Returns {name: array} in lower case, the scale under its own name. In a frequency file
    every vector must be complex, which ngspice writes as two columns under one name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    header = [word.lower() for word in lines[0][1].split()]
    if header[0] != scale:
        raise MeasureError(f"{path} does not begin with a '{scale}' header; set wr_singlescale and wr_vecnames before wrdata")
    if scale in header[1:]:
        raise MeasureError(f"{path} repeats its scale column; set wr_singlescale before wrdata")
    groups, column = {}, 1
    while column < len(header):
        name = header[column]
        width = 2 if scale == "frequency" else 1
        if header[column:column + width] != [name] * width:
            kind = "complex (two columns)" if width == 2 else "real (one column)"
            raise MeasureError(f"{path}: the vector {name} is not written as {kind}")
        if name in groups:
            raise MeasureError(f"{path}: the vector {name} is written twice")
        groups[name] = list(range(column, column + width))
        column += width
    if not groups:
        raise MeasureError(f"{path} holds no vector besides {scale}")

    # body
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != len(header):
            raise MeasureError(f"{path} line {number} has {len(values)} numbers, the header names {len(header)} columns")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data row")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the {scale} column does not increase from row to row")

    columns = {scale: table[:, 0]}
    for name, place in groups.items():
        columns[name] = table[:, place[0]] + 1j * table[:, place[1]] if len(place) == 2 else table[:, place[0]]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (it holds {', '.join(columns)})")
    return columns


def _window(time, start, stop, period):
    """The latest span of whole periods inside [start, stop]."""
    time = numpy.asarray(time, dtype=float)
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.diff(time) > 0)):
        raise MeasureError("the time points must be finite and increasing")
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = math.floor((stop - start) / period + 1e-6)
    if count < 1:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is shorter than one period ({period:.4g} s)")
    return stop - count * period, stop


def tone(time, signal, frequency, start, stop, period=None):
    """Complex amplitude a of one tone, x(t) = Re(a exp(j 2 pi f t)), so A cos(2 pi f t + p) gives A exp(j p)."""
    if not frequency > 0:
        raise MeasureError(f"the tone frequency must be positive, not {frequency}")
    begin, end = _window(time, start, stop, period or 1 / frequency)
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")

    inside = numpy.count_nonzero((time >= begin) & (time <= end))
    cycles = (end - begin) * frequency
    if inside < MIN_SAMPLES_PER_PERIOD * cycles:
        raise MeasureError(f"{inside} samples over {cycles:.3g} periods of {frequency:.4g} Hz is too coarse to measure the tone")

    # Resample onto a uniform grid without its end point, over whole periods, so the sums are exact.
    points = max(math.ceil(cycles * GRID_POINTS_PER_PERIOD), 4 * inside)
    grid = begin + (end - begin) * numpy.arange(points) / points
    values = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    return 2 / points * complex(numpy.sum(values * numpy.cos(phase)), -numpy.sum(values * numpy.sin(phase)))


def mean(time, signal, start, stop):
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is empty")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    inner = time[(time > start) & (time < stop)]
    points = numpy.concatenate(([start], inner, [stop]))
    values = numpy.interp(points, time, signal)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def gain_db(source_amplitude, output_amplitude):
    """Transducer gain from the EMF amplitude behind 50 ohm to the tone across the 50 ohm load."""
    if not source_amplitude > 0:
        raise MeasureError(f"the source amplitude must be positive, not {source_amplitude}")
    if not abs(output_amplitude) > 0:
        raise MeasureError("the output tone is zero")
    return 20 * math.log10(2 * abs(output_amplitude) / source_amplitude)


def power_dbm(amplitude, load=LOAD_OHM):
    """Power of a tone of this peak amplitude across the load."""
    if not abs(amplitude) > 0:
        raise MeasureError("the tone is zero, so its power has no dBm value")
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * load) / 1e-3)


def available_dbm(source_amplitude, resistance=LOAD_OHM):
    """Available power of an EMF of this peak amplitude behind its resistance."""
    if not source_amplitude > 0:
        raise MeasureError(f"the source amplitude must be positive, not {source_amplitude}")
    return 10 * math.log10(source_amplitude ** 2 / (8 * resistance) / 1e-3)


def two_tone(time, signal, low, high, start, stop):
    """Powers in dBm of both tones and both third-order products, over whole beat periods."""
    spacing = high - low
    if not (low > 0 and spacing > 0 and 2 * low - high > 0):
        raise MeasureError(f"tones at {low:.4g} and {high:.4g} Hz give no third-order products above zero")
    frequencies = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    return {name: power_dbm(tone(time, signal, frequency, start, stop, period=1 / spacing))
            for name, frequency in frequencies.items()}


def oip3_dbm(time, signal, low, high, start, stop):
    """Output third-order intercept, the worse of the two sides."""
    powers = two_tone(time, signal, low, high, start, stop)
    for side in ("low", "high"):
        if powers[side] - powers["im3_" + side] > IM3_FLOOR_DBC:
            raise MeasureError(f"the third-order product beside the {side} tone is {powers[side] - powers['im3_' + side]:.0f} dB "
                               f"below it, which is numerical noise rather than distortion; drive the tones harder")
    sides = [powers[side] + (powers[side] - powers["im3_" + side]) / 2 for side in ("low", "high")]
    return min(sides)


def settling_error(time, signal, reference, start):
    """Largest |x(t) - reference| from start to the end of the record."""
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the settling window starts at {start:.4g} s, outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    after = signal[time >= start]
    first = numpy.interp(start, time, signal)
    return float(max(abs(first - reference), numpy.max(numpy.abs(after - reference))))


def vce_on_max(time, devices, start=None, stop=None, threshold=CONDUCTING_A):
    """Highest Vce of any device while its collector current exceeds the threshold.

    devices is a list of (vce, ic) arrays on the time points, ic flowing into the collector.
    """
    time = numpy.asarray(time, dtype=float)
    inside = (time >= (time[0] if start is None else start)) & (time <= (time[-1] if stop is None else stop))
    if not devices:
        raise MeasureError("no device was given")
    highest = -math.inf
    for vce, ic in devices:
        vce, ic = numpy.asarray(vce, dtype=float), numpy.asarray(ic, dtype=float)
        if vce.shape != time.shape or ic.shape != time.shape:
            raise MeasureError("every vce and ic must have one value a time point")
        conducting = inside & (ic > threshold)
        if numpy.any(conducting):
            highest = max(highest, float(numpy.max(vce[conducting])))
    if highest == -math.inf:
        raise MeasureError(f"no device carries more than {threshold:g} A in the window, so no conducting Vce exists")
    return highest


def print_figures(figures, name):
    """Print each figure as 'name = value' and return 0, or return 1 if any is not finite."""
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
