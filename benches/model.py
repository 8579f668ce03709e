#!/usr/bin/env python3
"""model: fits the real-number model of sikpa at one corner and holds it against the transistors."""

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from benches import model_fit, rfmeasure, sikpa_tb, wake
from benches.compress import amplitude
from benches.model_fit import FitError
from benches.rfmeasure import MeasureError
from benches.sikpa_tb import BenchError

ROOT = sikpa_tb.ROOT
CARRIER_HZ = 60e9
PERIOD_S = 1 / CARRIER_HZ
MAX_STEP_S = 0.2e-12
MOST_JOBS = 3

# Drive sweep. Over the four corners the linear output power at 1 dB compression rises with S21, by
# about 0.44 dB a dB from 8.4 dBm at 19 dB (the transistor sweeps of this bench), so the levels sit
# around that estimate, from small signal to 2 to 3 dB of compression. Each transient steps through
# its levels, and every level is read over its last cycles.
COMPRESSED_AT = (19.0, 8.4, 0.44)
LEVELS_DB = (-16.0, -4.0, -2.0, 0.0, 2.0, 4.0)
TRANSIENTS = ((0, 2, 4), (1, 3, 5))
DWELL_CYCLES = 60
READ_CYCLES = 30

# model runs
WAKE_STEP_S = 1e-9
SETTLED_SPAN_S = 10e-9
MODEL_FIRST_DBM = -30.0
MODEL_LAST_DBM = 10.0

ASLEEP_BUFFERS = (("xbuf_cb cb_en vddl vddl 0", "xbuf_cb cb_en 0 vddl 0"),
                  ("xbuf_bias bias_en vddl vddl 0", "xbuf_bias bias_en 0 vddl 0"))
PORTS = ["vp1 p1s 0 dc 0 ac 1", "rp1 p1s rfin 50", "rp2 rfout 0 50"]
SUPPLY = "i(vvcc)"


# transistor runs

def s21_db(settings, folder, name, fixture):
    control = [".control", "set num_threads=1", "op", "ac lin 1 60g 60g", "let s21_db = db(2*v(rfout))", "print s21_db", ".endc"]
    log = sikpa_tb.run(folder, name, sikpa_tb.deck(f"{name}: S21 at 60 GHz, 50 ohm ports", settings, fixture, *PORTS, *control))
    if "Transient op finished" in log:
        raise BenchError(f"{name}: the operating point converged only by ngspice's transient fallback")
    return sikpa_tb.printed(log, ["s21_db"])["s21_db"]


def asleep_fixture(folder):
    text = sikpa_tb.fixture("awake.inc", folder)
    for awake, asleep in ASLEEP_BUFFERS:
        if text.count(awake) != 1:
            raise BenchError(f"benches/awake.inc no longer holds '{awake}' once, so the asleep copy cannot be made")
        text = text.replace(awake, asleep)
    return text


def drives(s21_db):
    """Available input powers of the sweep's levels in dBm, from the .ac gain."""
    gain_db, linear_dbm, slope = COMPRESSED_AT
    compressed = linear_dbm + slope * (s21_db - gain_db)
    return [compressed + level - s21_db for level in LEVELS_DB]


def stepped_source(pins_dbm):
    """A stack of sine sources, one a level, each adding its step at a whole number of cycles."""
    lines, nodes, below = [], ["rfsrc"] + [f"rfstep{k}" for k in range(1, len(pins_dbm))] + ["0"], 0.0
    for k, pin in enumerate(pins_dbm):
        amp = amplitude(pin)
        lines.append(f"vrf{k} {nodes[k]} {nodes[k + 1]} dc 0 sin(0 {amp - below:.9g} 60g {k * DWELL_CYCLES * PERIOD_S:.9g} 0 0)")
        below = amp
    return lines + ["rsrc rfsrc rfin 50", "rload rfout 0 50"]


def sweep(settings, folder, number, pins_dbm):
    """(available input power, output power) of every level of one stepped transient."""
    name = f"model_sweep{number}"
    stop = len(pins_dbm) * DWELL_CYCLES * PERIOD_S
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(rfout)",
               f"tran {MAX_STEP_S:g} {stop:.9g} 0 {MAX_STEP_S:g}", f"wrdata {name}.dat v(rfout)", ".endc"]
    text = sikpa_tb.deck(f"{name}: drive stepped through {len(pins_dbm)} levels", settings,
                         sikpa_tb.fixture("awake.inc", folder), *stepped_source(pins_dbm), *control)
    log = sikpa_tb.run(folder, name, text)
    if "Transient op finished" in log:
        raise BenchError(f"{name}: the operating point converged only by ngspice's transient fallback")
    data = sikpa_tb.load(folder, f"{name}.dat", ["v(rfout)"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient ended at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    points = []
    for k, pin in enumerate(pins_dbm):
        end = (k + 1) * DWELL_CYCLES * PERIOD_S
        try:
            output = rfmeasure.tone(data["time"], data["v(rfout)"], CARRIER_HZ, end - READ_CYCLES * PERIOD_S, end)
        except MeasureError as error:
            raise BenchError(f"{name}, level {k}: {error}") from None
        points.append((pin, rfmeasure.power_dbm(output)))
    return points


def wake_run(settings, folder):
    # The supply current rides along as one more probe vector of the wake bench's own run.
    log, data = wake.transient(settings, folder, [("supply", SUPPLY)])
    if "Transient op finished" in log:
        raise BenchError("wake_tran: the operating point converged only by ngspice's transient fallback")
    return data


# fit

def wake_figures(settings, data):
    """Wake parameters of the model and the transistor record from EN, times in s."""
    time, vddl = data["time"], float(settings["vddl"])
    t_en = wake.crossing(time, data["v(en)"], vddl / 2)
    t_cb = wake.crossing(time, data["v(cb_en)"], vddl / 2)
    t_bias = wake.crossing(time, data["v(bias_en)"], vddl / 2)
    end = time[-1]
    if not t_en < t_cb < t_bias < end - 2 * SETTLED_SPAN_S:
        raise FitError(f"the wake run's edges are out of order: EN {t_en:.4g} s, cb_en {t_cb:.4g} s, bias_en {t_bias:.4g} s")
    icc = -data[SUPPLY]
    try:
        settled = {name: rfmeasure.mean(time, data[vector], end - SETTLED_SPAN_S, end) for name, vector in wake.STAGES.items()}
        icc_awake = rfmeasure.mean(time, icc, end - SETTLED_SPAN_S, end)
        icc_asleep = rfmeasure.mean(time, icc, t_en - 20e-9, t_en)
        icc_cb = rfmeasure.mean(time, icc, t_cb, t_bias)
    except MeasureError as error:
        raise FitError(str(error)) from None
    tables = {name: model_fit.wake_table(time, data[vector], t_bias, settled[name], WAKE_STEP_S, end - SETTLED_SPAN_S)
              for name, vector in wake.STAGES.items()}
    settles = model_fit.wake_time(time, [data[vector] for vector in wake.STAGES.values()], list(settled.values()), t_en)
    if settles is None:
        raise FitError("a stage current of the transistors is still outside its band at the end of the wake run")
    return {"t_en": t_en, "cb_s": t_cb - t_en, "bias_s": t_bias - t_en, "end_s": end - t_en, "settled": settled,
            "icc_awake": icc_awake, "icc_asleep": icc_asleep, "icc_cb": icc_cb, "tables": tables, "wake_s": settles}


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, woken):
    build = folder / "model_tb.vvp"
    sources = [str(ROOT / "model" / "sikpa_model_tb.sv"), str(ROOT / "model" / "sikpa.sv")]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-Wall", f'-DSIKPA_PARAMS="{params}"', "-s", "sikpa_model_tb", "-o", str(build),
                               *sources], capture_output=True, text=True)
        if done.returncode != 0 or done.stderr.strip():
            raise BenchError(f"iverilog refused the model with {params.name}: {(done.stderr or done.stdout).strip()[:400]}")
        arguments = [f"+cb_ns={woken['cb_s'] * 1e9:.4f}", f"+bias_ns={woken['bias_s'] * 1e9:.4f}",
                     f"+wake_ns={math.floor(woken['end_s'] * 1e9)}", f"+first_dbm={MODEL_FIRST_DBM}", f"+last_dbm={MODEL_LAST_DBM}"]
        ran = subprocess.run(["vvp", "-n", str(build), *arguments], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not on the PATH") from None
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in (ran.stdout + ran.stderr).lower():
        raise BenchError(f"the model run failed; see {folder / 'model_tb.log'}")
    return model_fit.read_model_run(ran.stdout)


def main():
    try:
        settings = sikpa_tb.environment()
        folder = Path(settings["dir"])
        corner = settings["corner"]

        # transistors: both .ac runs and the wake beside each other, then the sweep from the .ac gain
        with ThreadPoolExecutor(max_workers=MOST_JOBS) as pool:
            woken_job = pool.submit(wake_run, settings, folder)
            awake_job = pool.submit(s21_db, settings, folder, "model_ac", sikpa_tb.fixture("awake.inc", folder))
            asleep_job = pool.submit(s21_db, settings, folder, "model_ac_asleep", asleep_fixture(folder))
            s21_ac = awake_job.result()
            pins = drives(s21_ac)
            sweep_jobs = [pool.submit(sweep, settings, folder, number, [pins[k] for k in levels])
                          for number, levels in enumerate(TRANSIENTS, 1)]
            asleep_db = asleep_job.result()
            data = woken_job.result()
            points = sorted(point for job in sweep_jobs for point in job.result())

        pin = numpy.array([point[0] for point in points])
        pout = numpy.array([point[1] for point in points])
        for level, (drive, output) in enumerate(points):
            print(f"note: level {level}: {drive:.3f} dBm in, {output:.3f} dBm out, gain {output - drive:.3f} dB", file=sys.stderr)

        # fit
        vin = numpy.sqrt(2 * rfmeasure.LOAD_OHM * 1e-3 * 10 ** (pin / 10))
        vout = numpy.sqrt(2 * rfmeasure.LOAD_OHM * 1e-3 * 10 ** (pout / 10))
        gain_db, vsat, smoothness, misfit = model_fit.fit_rapp(vin, vout)
        woken = wake_figures(settings, data)
        settled = woken["settled"]
        values = {"gain_db": gain_db, "vsat_v": vsat, "rapp_p": smoothness, "asleep_gain_db": asleep_db,
                  "icc_asleep_a": woken["icc_asleep"], "icc_cb_a": woken["icc_cb"],
                  "icc_bias_a": woken["icc_awake"] - settled["i1"] - settled["i2"],
                  "i1_a": settled["i1"], "i2_a": settled["i2"], "wake_step_ns": WAKE_STEP_S * 1e9}
        params = folder / f"{corner}.svh"
        params.write_text(model_fit.params_text(corner, values, woken["tables"]["i1"], woken["tables"]["i2"]))

        # model
        rows = run_model(folder, params, woken)
        small_db = 20 * math.log10(rows["small"][0][0])
        amam = rows["amam"]
        op1db_model = model_fit.op1db_dbm(amam[:, 0], amam[:, 1], small_db)
        op1db_transistors = model_fit.op1db_dbm(pin, pout, s21_ac)
        wake_rows = rows["wake"]
        wake_model = model_fit.wake_time(wake_rows[:, 0], [wake_rows[:, 3], wake_rows[:, 4]], [1.0, 1.0], 0.0)
        gains_db = 20 * numpy.log10(wake_rows[:, 1])
        gain_wake = wake.settle_time(wake_rows[:, 0], gains_db, small_db, model_fit.GAIN_BAND_DB, 0.0)
        if wake_model is None or gain_wake is None:
            raise FitError("the model has not settled by the end of its wake run")

        # records for the datasheet
        write_csv(folder / "amam_transistor.csv", ["pin_dbm", "pout_dbm", "gain_db"], zip(pin, pout, pout - pin))
        write_csv(folder / "amam_model.csv", ["pin_dbm", "pout_dbm", "gain_db"], zip(amam[:, 0], amam[:, 1], amam[:, 1] - amam[:, 0]))
        grid = wake_rows[:, 0] * 1e-9
        time = data["time"] - woken["t_en"]
        stages = [1e3 * numpy.interp(grid, time, data[vector]) for vector in wake.STAGES.values()]
        write_csv(folder / "wake_transistor.csv", ["time_ns", "i1_ma", "i2_ma", "icc_ma"],
                  zip(grid * 1e9, *stages, -1e3 * numpy.interp(grid, time, data[SUPPLY])))
        write_csv(folder / "wake_model.csv", ["time_ns", "gain_db", "icc_ma"], zip(wake_rows[:, 0], gains_db, 1e3 * wake_rows[:, 2]))
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "s21_err_db": abs(small_db - s21_ac),
        "s21_ac_db": s21_ac,
        "gain_db": small_db,
        "fit_misfit_db": misfit,
        "op1db_dbm": op1db_model,
        "op1db_transistor_dbm": op1db_transistors,
        "op1db_err_db": abs(op1db_model - op1db_transistors),
        "compression_top_db": float(s21_ac - (pout[-1] - pin[-1])),
        "wake_ns": wake_model,
        "wake_transistor_ns": woken["wake_s"] * 1e9,
        "wake_err_ns": abs(wake_model - woken["wake_s"] * 1e9),
        "gain_wake_ns": gain_wake,
        "pd_icc_ua": 1e6 * rows["asleep"][0][1],
        "asleep_gain_db": 20 * math.log10(rows["asleep"][0][0]),
    }
    return rfmeasure.print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
