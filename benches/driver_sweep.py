#!/usr/bin/env python3
"""Driver-only drive sweep at 60 GHz into the real interstage load.

    python3 -m benches.driver_sweep bench          the command bench, run by signoff with SIGNOFF_* set
    python3 -m benches.driver_sweep record OUT.md  runs the bench at slow through signoff sim and writes OUT.md
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches import compress, records, rfmeasure
from benches.compress import SimulationError, TemplateError
from benches.rfmeasure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "sikpa.sp"
CONFIG = ROOT / "signoff" / "driver.toml"
SCRATCH = ROOT / "build" / "driver_sweep"
BENCH = "driver_sweep"
CORNER = "slow"

# Drives in dB above the small-signal guess of the drive for 6 dBm at RFOUT
STEPS_DB = (-10.0, 0.0, 1.0, 2.0, 4.0, 7.0, 10.0, 13.0)
RFOUT_DBM = 6.0
COMPRESSION_DB = 1.0
TABLE = "driver_sweep.tsv"

# The sikpa subcircuit is copied with a zero-volt ammeter between the driver collector and the
# interstage, so the sweep follows every change of the real wiring.
TESTBENCH = """* driver sweep: sikpa with an ammeter at the interstage input, between a 60 GHz source and 50 ohm
.include cells/sikpa.sp

{sensed}

vvcc vcc_in 0 dc {{vdd}}
rvcc vcc_in vcc 0.1
vvddl vddl 0 dc {{vddl}}
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p
xbuf_cb cb_en vddl vddl 0 sg13g2_buf_1
xbuf_bias bias_en vddl vddl 0 sg13g2_buf_1
xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa_sensed

.param amp=0
vrf rfsrc 0 dc 0 ac 1 sin(0 {{amp}} 60g)
rsrc rfsrc rfin 50
rload rfout 0 50
"""
COLLECTOR = "v(xdut.c1)"
SENSE = "i(v.xdut.vsense)"


def sensed_subcircuit(text):
    """The sikpa subcircuit renamed sikpa_sensed, with vsense in series at the interstage's driver-side port."""
    found = re.search(r"(?ims)^\.subckt\s+sikpa\s+(.*?)^\.ends\b[^\n]*", text)
    if not found:
        raise TemplateError(f"{NETLIST} has no sikpa subcircuit")
    body = found[0]
    stages = re.findall(r"(?im)^(x\S+)\s+(\S+)\s+(.*\binterstage)\s*$", body)
    if len(stages) != 1:
        raise TemplateError(f"the sikpa subcircuit must hold one interstage instance, and has {len(stages)}")
    name, collector, rest = stages[0]
    if collector.lower() != "c1":
        raise TemplateError(f"the interstage starts at {collector}, where the sweep expects the driver collector c1")
    body = re.sub(rf"(?im)^{re.escape(name)}\s+\S+\s+", f"vsense c1 c1_sensed 0\n{name} c1_sensed ", body, count=1)
    body = re.sub(r"(?im)^\.subckt\s+sikpa\b", ".subckt sikpa_sensed", body, count=1)
    return re.sub(r"(?im)^\.ends\b.*$", ".ends sikpa_sensed", body, count=1)


@dataclass
class Point:
    pin_dbm: float
    pout_dbm: float
    pdriver_dbm: float

    @property
    def driver_gain_db(self):
        return self.pdriver_dbm - self.pin_dbm


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"the power into the interstage is {watts:.4g} W, not positive")
    return 10 * math.log10(watts / 1e-3)


class Sweep(compress.Bench):
    prefix = "sweep"

    def vectors(self):
        return ["v(rfout)", COLLECTOR, SENSE]

    def reading(self, name, pin_dbm, amp, data):
        time = data["time"]
        try:
            pout = rfmeasure.power_dbm(rfmeasure.tone(time, data["v(rfout)"], compress.CARRIER_HZ, *compress.WINDOW_S))
            voltage = rfmeasure.tone(time, data[COLLECTOR], compress.CARRIER_HZ, *compress.WINDOW_S)
            current = rfmeasure.tone(time, data[SENSE], compress.CARRIER_HZ, *compress.WINDOW_S)
            pdriver = dbm(0.5 * (voltage * current.conjugate()).real)
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}") from None
        return Point(pin_dbm, pout, pdriver)

    def describe(self, point):
        return (f"pin {point.pin_dbm:.3f} dBm, rfout {point.pout_dbm:.3f} dBm, into the interstage {point.pdriver_dbm:.3f} dBm, "
                f"driver gain {point.driver_gain_db:.3f} dB")

    def small_signal(self):
        """S21 and the driver's transducer gain into the interstage at 60 GHz, in dB."""
        vectors = ["v(rfout)", COLLECTOR, SENSE]
        data, notes = self._run("sweep_ac", self._deck("ac", 0, ["ac lin 1 60g 60g", f"wrdata sweep_ac.dat {' '.join(vectors)}"]),
                                "sweep_ac.dat", "frequency")
        for note in notes:
            print(note, file=sys.stderr)
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise SimulationError(f"sweep_ac: {', '.join(missing)} missing from the output")
        # 1 V of EMF behind 50 ohm makes 2.5 mW available
        available = 1 / (8 * rfmeasure.LOAD_OHM)
        driver = 0.5 * (data[COLLECTOR][0] * data[SENSE][0].conjugate()).real
        if not driver > 0:
            raise SimulationError(f"sweep_ac: the power into the interstage is {driver:.4g} W, not positive")
        return 20 * math.log10(2 * abs(data["v(rfout)"][0])), 10 * math.log10(driver / available)


def between(points, value, wanted):
    """Points either side of the first crossing of value(point) through wanted, in drive order."""
    for low, high in zip(points, points[1:]):
        if (value(low) - wanted) * (value(high) - wanted) <= 0 and value(low) != value(high):
            return low, high
    return None


def figures(points, driver_ss_db):
    """Driver P1dB into the interstage and the driver's gain drop at 6 dBm at RFOUT, each read between two runs."""
    def drop(point):
        return driver_ss_db - point.driver_gain_db

    result, notes = {}, []
    if pair := between(points, drop, COMPRESSION_DB):
        low, high = pair
        weight = (COMPRESSION_DB - drop(low)) / (drop(high) - drop(low))
        result["driver_p1db_dbm"] = low.pdriver_dbm + weight * (high.pdriver_dbm - low.pdriver_dbm)
        result["driver_p1db_pin_dbm"] = low.pin_dbm + weight * (high.pin_dbm - low.pin_dbm)
    else:
        notes.append(f"the driver gain does not drop {COMPRESSION_DB:g} dB up to {points[-1].pin_dbm:.2f} dBm in")
    if pair := between(points, lambda point: point.pout_dbm, RFOUT_DBM):
        low, high = pair
        weight = (RFOUT_DBM - low.pout_dbm) / (high.pout_dbm - low.pout_dbm)
        result["driver_drop_6dbm_db"] = drop(low) + weight * (drop(high) - drop(low))
        result["driver_out_6dbm_dbm"] = low.pdriver_dbm + weight * (high.pdriver_dbm - low.pdriver_dbm)
    else:
        notes.append(f"RFOUT does not cross {RFOUT_DBM:g} dBm within the sweep")
    return result, notes


def bench(arguments):
    settings = {key: os.environ.get(key, "") for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for key, value in settings.items():
        if not value:
            print(f"error: {key} is not set", file=sys.stderr)
            return 1
    folder = Path(settings["SIGNOFF_DIR"])
    try:
        template = folder / "driver_sweep_tb.sp"
        template.write_text(TESTBENCH.format(sensed=sensed_subcircuit(NETLIST.read_text())))
        sweep = Sweep(template, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder,
                      os.environ.get("SIGNOFF_CORNER", ""), arguments.jobs)
        s21_db, driver_ss_db = sweep.small_signal()
        print(f"small-signal S21 {s21_db:.3f} dB, driver gain into the interstage {driver_ss_db:.3f} dB", file=sys.stderr)
        start = RFOUT_DBM - s21_db
        points = sweep.measure_all([start + step for step in STEPS_DB])
    except (OSError, TemplateError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result, notes = figures(points, driver_ss_db)
    rows = ["pin_dbm\trfout_dbm\tinterstage_dbm\tdriver_gain_db\tdriver_drop_db"]
    rows += [f"{p.pin_dbm:.3f}\t{p.pout_dbm:.3f}\t{p.pdriver_dbm:.3f}\t{p.driver_gain_db:.3f}\t{driver_ss_db - p.driver_gain_db:.3f}"
             for p in points]
    (folder / TABLE).write_text("\n".join(rows) + "\n")
    for note in notes:
        print(f"error: {note}", file=sys.stderr)
    print(f"s21_60g_db = {s21_db:.6g}")
    print(f"driver_gain_db = {driver_ss_db:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 1 if notes else 0


# record

def drawn_cells(config):
    """Cells of the configuration that are simulated from a layout that exists."""
    library = config.get("library", {})
    layouts = {name: library.get("layout", "").replace("{cell}", name) for name in library.get("cells", [])}
    layouts |= {cell["name"]: cell.get("layout", "") for cell in config.get("cell", [])}
    return [name for name, layout in layouts.items() if layout and (ROOT / layout).is_file()]


def record(arguments):
    out = Path(arguments.out)
    try:
        drawn = drawn_cells(tomllib.loads(CONFIG.read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: cannot read {CONFIG}: {error}", file=sys.stderr)
        return 1
    tree = records.commit()
    runs = SCRATCH / "run"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", CORNER, "--samples", "0",
               "--out", str(runs.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run_folder = runs / "spec" / BENCH / CORNER
    values = dict(re.findall(r"(?m)^\s*(\w+) = (\S+)$", read(run_folder / "command.log")))
    table = read(run_folder / TABLE).strip().split("\n")[1:]
    view = (f"{', '.join(drawn)} come from their extracted layouts and the rest from schematics" if drawn
            else "every cell is a schematic")

    lines = ["Generated by `make driver-sweep` (python3 -m benches.driver_sweep record doc/records/driver_sweep.md); "
             f"edit the script, not this file. Tree at {tree}.", "", "# Driver drive sweep", "",
             "The driver is driven at 60 GHz inside the whole amplifier, with its input match, its emitter return and the",
             "real interstage into the biased output stage, output match and 50 ohm load. A zero-volt ammeter between the",
             "driver collector and the interstage gives the power the driver delivers into the interstage. The driver's gain",
             "is that power over the power available from the 50 ohm source, and its small-signal value comes from an .ac",
             f"run of the same deck. Corner {CORNER}, configuration {CONFIG.relative_to(ROOT)}, where {view}.", ""]
    rows = [row.split("\t") for row in table if row.strip()]
    if rows:
        lines += ["| Input (dBm) | RFOUT (dBm) | Into the interstage (dBm) | Driver gain (dB) | Driver drop (dB) |",
                  "|---|---|---|---|---|"]
        lines += [f"| {' | '.join(row)} |" for row in rows]
        lines.append("")
    summary = [("S21 at 60 GHz (dB)", "s21_60g_db"), ("Driver gain into the interstage, small signal (dB)", "driver_gain_db"),
               ("Driver P1dB into the interstage (dBm)", "driver_p1db_dbm"),
               ("Input power at the driver's P1dB (dBm)", "driver_p1db_pin_dbm"),
               ("Driver output at 6 dBm at RFOUT (dBm)", "driver_out_6dbm_dbm"),
               ("Driver compression at 6 dBm at RFOUT (dB)", "driver_drop_6dbm_db")]
    lines += ["| Figure | Value | Budget |", "|---|---|---|"]
    budget = {"driver_p1db_dbm": "at least 6", "driver_drop_6dbm_db": "at most 0.3"}
    for label, key in summary:
        value = f"{float(values[key]):.2f}" if key in values else "not found"
        lines.append(f"| {label} | {value} | {budget.get(key, '')} |")
    lines += ["", "The P1dB and the compression at 6 dBm are read linearly between the two runs either side of them.", ""]

    # signoff sim exits non-zero on a missed row too, which is a result and not a failed run
    missed = re.findall(r"(?m)^row (\w+), missed: (.*)$", done.stdout)
    for name, verdict in missed:
        lines += [f"The row {name} of {CONFIG.relative_to(ROOT)} is missed: {verdict}.", ""]
    failed = (done.returncode != 0 and not missed) or any(key not in values for _, key in summary) or not rows
    if failed:
        errors = [line for line in read(run_folder / "command.log").split("\n") if line.startswith("error:")]
        lines += ["## Failures", "", f"`{' '.join(command)}` exited with {done.returncode}.", ""]
        lines += [f"    {line}" for line in (errors or done.stderr.strip().split("\n")[-8:] or ["(no message)"])]
        lines.append("")
    lines += [f"Command: `{' '.join(command)}`.", ""]
    out.write_text("\n".join(lines))
    print(done.stdout, end="")
    return 1 if failed else 0


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError):
        return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver-only drive sweep at 60 GHz into the real interstage load.")
    modes = parser.add_subparsers(dest="mode", required=True)
    run = modes.add_parser("bench", help="the command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set")
    run.add_argument("--jobs", type=int, default=compress.MOST_JOBS, choices=range(1, len(STEPS_DB) + 1))
    write = modes.add_parser("record", help="run the bench at slow through signoff sim and write the record")
    write.add_argument("out", help="record to write, for example doc/records/driver_sweep.md")
    arguments = parser.parse_args(argv)
    return bench(arguments) if arguments.mode == "bench" else record(arguments)


if __name__ == "__main__":
    sys.exit(main())
