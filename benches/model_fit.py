"""Fits and figures of the real-number model of sikpa."""

import math
import re

import numpy
from scipy import optimize

from benches import wake

LOAD_OHM = 50.0
COMPRESSION_DB = 1.0
CURRENT_BAND = 0.05
GAIN_BAND_DB = 1.0


class FitError(Exception):
    pass


def incident_dbm(volts):
    """Power of a wave of this peak amplitude on a 50 ohm line."""
    volts = numpy.asarray(volts, dtype=float)
    if numpy.any(volts <= 0):
        raise FitError("a wave amplitude must be positive to have a power in dBm")
    return 10 * numpy.log10(volts ** 2 / (2 * LOAD_OHM) / 1e-3)


def rapp(vin, gain, vsat, smoothness):
    linear = gain * numpy.asarray(vin, dtype=float)
    return linear / (1 + (linear / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


# AM-AM

def fit_rapp(vin, vout):
    """(gain in dB, saturation amplitude, smoothness) of the Rapp curve nearest the points, in dB of gain."""
    vin, vout = numpy.asarray(vin, dtype=float), numpy.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1 or len(vin) < 4:
        raise FitError(f"the AM-AM fit needs at least four pairs of amplitudes, not {vin.shape} and {vout.shape}")
    if not (numpy.all(numpy.isfinite(vin)) and numpy.all(numpy.isfinite(vout))) or numpy.any(vin <= 0) or numpy.any(vout <= 0):
        raise FitError("every AM-AM amplitude must be positive and finite")
    if numpy.any(numpy.diff(vin) <= 0):
        raise FitError("the AM-AM drives must rise from point to point")
    measured = 20 * numpy.log10(vout / vin)

    def misfit(x):
        gain_db, log_vsat, smoothness = x
        return 20 * numpy.log10(rapp(vin, 10 ** (gain_db / 20), math.exp(log_vsat), smoothness) / vin) - measured

    start = [measured[0], math.log(1.2 * vout.max()), 2.0]
    found = optimize.least_squares(misfit, start, bounds=([-40, math.log(1e-4), 0.3], [60, math.log(100), 30]))
    if not found.success:
        raise FitError(f"the Rapp fit did not converge: {found.message}")
    gain_db, log_vsat, smoothness = found.x
    return float(gain_db), math.exp(log_vsat), float(smoothness), float(numpy.max(numpy.abs(found.fun)))


def op1db_dbm(pin_dbm, pout_dbm, reference_db):
    """Output power where the gain is 1 dB below the reference, read linearly between the sweep points around it."""
    pin, pout = numpy.asarray(pin_dbm, dtype=float), numpy.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1 or len(pin) < 2:
        raise FitError("the sweep needs at least two points of input and output power")
    if not (numpy.all(numpy.isfinite(pin)) and numpy.all(numpy.isfinite(pout))) or not math.isfinite(reference_db):
        raise FitError("the sweep or its reference gain holds a value that is not finite")
    if numpy.any(numpy.diff(pin) <= 0):
        raise FitError("the sweep's input power must rise from point to point")
    drop = reference_db - (pout - pin)
    beyond = numpy.nonzero(drop >= COMPRESSION_DB)[0]
    if not len(beyond):
        raise FitError(f"the sweep ends at {drop[-1]:.2f} dB of compression, short of {COMPRESSION_DB:g} dB")
    index = beyond[0]
    if index == 0:
        raise FitError(f"the sweep starts at {drop[0]:.2f} dB of compression, so it has no small-signal side")
    share = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(pout[index - 1] + share * (pout[index] - pout[index - 1]))


# wake

def latest(times):
    """The latest of several settling times, None if any never settles."""
    if not times:
        raise FitError("no settling time was given")
    return None if any(value is None for value in times) else max(times)


def wake_time(time, stages, settled, start, band=CURRENT_BAND):
    """Time from start until every stage current stays within band of its settled value, or None if one never does."""
    if len(stages) != len(settled):
        raise FitError("every stage record needs its own settled value")
    settles = []
    for current, final in zip(stages, settled):
        if not final > 0:
            raise FitError(f"a settled stage current of {final} has no relative band")
        try:
            settles.append(wake.settle_time(time, current, final, band * final, start))
        except wake.BenchError as error:
            raise FitError(str(error)) from None
    return latest(settles)


def wake_table(time, current, start, settled, step, stop):
    """Current as a share of its settled value every step from start, the last point being the settled value itself."""
    if not (settled > 0 and step > 0 and stop > start + step):
        raise FitError(f"a wake table needs a positive settled value and a span of several steps, not {settled}, {step}, {start} to {stop}")
    time, current = numpy.asarray(time, dtype=float), numpy.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise FitError(f"the wake table from {start:.4g} to {stop:.4g} s lies outside the record")
    count = int(math.floor((stop - start) / step + 1e-9))
    points = start + step * numpy.arange(count)
    share = numpy.clip(numpy.interp(points, time, current) / settled, 0, None)
    return [float(value) for value in share] + [1.0]


# model output

def read_model_run(text):
    """Rows of the model testbench's output by keyword: asleep, wake, small and amam."""
    rows = {"asleep": [], "wake": [], "small": [], "amam": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in rows:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"the model printed a row that is not numbers: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise FitError(f"the model printed a value that is not finite: {line.strip()[:80]}")
        rows[words[0]].append(values)
    widths = {"asleep": 2, "wake": 5, "small": 1, "amam": 2}
    for name, width in widths.items():
        if not rows[name]:
            raise FitError(f"the model printed no {name} row")
        if any(len(row) != width for row in rows[name]):
            raise FitError(f"a {name} row of the model does not hold {width} numbers")
    if len(rows["asleep"]) != 1 or len(rows["small"]) != 1:
        raise FitError("the model printed more than one asleep or small row")
    return {name: numpy.array(value) for name, value in rows.items()}


def svh_real(name, value, note=""):
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return f"localparam real {name} = {value:.6g};" + (f"  // {note}" if note else "")


def svh_table(name, values):
    if not all(map(math.isfinite, values)):
        raise FitError(f"the table {name} holds a value that is not finite")
    rows = [", ".join(f"{value:.4f}" for value in values[start:start + 10]) for start in range(0, len(values), 10)]
    body = ",\n    ".join(rows)
    return f"real {name} [0:WAKE_POINTS-1] = '{{\n    {body}\n}};"


def params_text(corner, values, driver, output):
    """The parameter file of one corner."""
    if not re.fullmatch(r"\w+", corner):
        raise FitError(f"the corner name '{corner}' is not a plain word")
    if len(driver) != len(output):
        raise FitError("the two wake tables differ in length")
    lines = [f"// Generated by benches/model.py from the model bench at corner {corner}; rerun it rather than edit.",
             "",
             "// gain and AM-AM",
             svh_real("GAIN_DB", values["gain_db"], "small-signal gain at 60 GHz, dB"),
             svh_real("VSAT_V", values["vsat_v"], "Rapp saturation amplitude into 50 ohm, V"),
             svh_real("RAPP_P", values["rapp_p"]),
             "",
             "// power-down",
             svh_real("ASLEEP_GAIN_DB", values["asleep_gain_db"], "from the .ac of the asleep amplifier"),
             svh_real("ICC_ASLEEP_A", values["icc_asleep_a"]),
             "",
             "// supply current with cb_en alone, and of the bias circuits once bias_en is high",
             svh_real("ICC_CB_A", values["icc_cb_a"]),
             svh_real("ICC_BIAS_A", values["icc_bias_a"]),
             "",
             "// settled stage currents",
             svh_real("I1_A", values["i1_a"]),
             svh_real("I2_A", values["i2_a"]),
             "",
             "// stage currents after bias_en, as shares of their settled values",
             svh_real("WAKE_STEP_NS", values["wake_step_ns"]),
             f"localparam int WAKE_POINTS = {len(driver)};",
             svh_table("DRIVER_WAKE", driver),
             svh_table("OUTPUT_WAKE", output),
             ""]
    return "\n".join(lines)
