#!/usr/bin/env python3
"""Output stage alone at 60 GHz: drive sweeps across quiescent current, base feed and load resistance.

    python3 -m benches.stage_sweep bench          the command bench, run by signoff with SIGNOFF_* set
    python3 -m benches.stage_sweep record OUT.md  runs the bench at slow and tt through signoff sim and writes OUT.md
"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from benches import records, rfmeasure
from benches.rfmeasure import MeasureError
from benches.sikpa_tb import ROOT, BenchError

CARRIER_HZ = 60e9
WINDOW_S = (2e-9, 3e-9)

# The grid. The collector power at the 6 dBm point assumes an output match that loses 1.2 dB.
CURRENTS_MA = (12.0, 16.0, 20.0, 22.0, 24.0)
FEEDS_OHM = (30.0, 300.0, 5200.0)
LOADS_OHM = (45.0, 60.0, 75.0)
MATCH_LOSS_DB = 1.2
RFOUT_DBM = 6.0
COMPRESSION_DB = 1.0
# Norton drive current amplitudes at the driver collector, in A
DRIVES_A = (0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013, 0.016)
JOBS = 8
TABLE = "stage_sweep.tsv"

# The output stage and the interstage of cells/sikpa.sp, driven at the driver collector by a
# Norton source, with its base fed from an ideal bias voltage through the feed resistor and its
# collector loaded by a resistor whose reactance the tuning inductor cancels at 60 GHz.
DECK = """* stage sweep: {title}
.include "{header}"
.include "{root}/cells/sikpa.sp"
vcc vcc 0 {{vdd}}
vvcb vcb_source 0 {{1.55 + 0.5*(vdd - 2.0)}}
rvcb vcb_source vcb 50
vbias bias_source 0 {vbias}
rfeed bias_source b {feed}
xinter c1 b vcc 0 interstage
xstage b c vcb mid e 0 output_stage
le3 e 0 8p
isrc c1 0 dc 0 ac {ac} sin(0 {amp} 60g)
cnorton c1 norton 10p
rnorton norton 0 300
ltune c vcc {inductor}
cload c load 10p
rload load 0 {load}
{probe}
.option noopiter itl2=200
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$")


@dataclass
class Point:
    drive_a: float
    collector_dbm: float
    supply_ma: float


def deck(settings, title, vbias, feed, load, analysis, amp=0.0, ac=0, inductor=1e-6, probe=""):
    return DECK.format(title=title, header=settings["header"], root=ROOT, vbias=f"{vbias:.6f}", feed=feed, load=load,
                       analysis=analysis, amp=amp, ac=ac, inductor=f"{inductor:.6e}", probe=probe)


def simulate(folder, name, text):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if found := ERRORS.search(log):
        raise BenchError(f"{name}: ngspice reported '{found[1].strip()}'")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    return folder


def read(folder, name, scale):
    try:
        return rfmeasure.read_wrdata(Path(folder) / name, scale=scale)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def bias_voltage(settings, folder, feed, current_a):
    """Bias voltage that gives the stage its quiescent current, read off a DC sweep."""
    where = simulate(folder, "bias", deck(settings, "bias search", 0.8, feed, 50, "dc vbias 0.6 4.0 0.002\nwrdata bias.dat i(vcc)"))
    data = read(where, "bias.dat", "v-sweep")
    supply = -data["i(vcc)"]
    if not supply[0] < current_a < supply[-1]:
        raise BenchError(f"the stage current does not pass {current_a * 1e3:g} mA within the bias sweep")
    return float(numpy.interp(current_a, supply, data["v-sweep"]))


def tuning_inductor(settings, folder, vbias, feed, load):
    """Inductor that cancels the collector's susceptance at 60 GHz."""
    where = simulate(folder, "tune", deck(settings, "collector admittance", vbias, feed, load,
                                          "op\nac lin 1 60g 60g\nwrdata tune.dat v(c)", probe="iprobe 0 c dc 0 ac 1"))
    voltage = read(where, "tune.dat", "frequency")["v(c)"][0]
    susceptance = (1 / voltage).imag
    if not susceptance > 0:
        raise BenchError(f"the collector is not capacitive at 60 GHz ({susceptance * 1e3:.3g} mS)")
    return 1 / (2 * math.pi * CARRIER_HZ * susceptance)


def drive(settings, folder, vbias, feed, load, inductor, number, amp):
    name = f"drive{number}"
    where = simulate(folder, name, deck(settings, f"drive {amp:g} A", vbias, feed, load,
                                        f"tran 0.2p 3n 1.9n 0.2p\nwrdata {name}.dat v(load) i(vcc)", amp=amp, inductor=inductor))
    data = read(where, f"{name}.dat", "time")
    try:
        amplitude = abs(rfmeasure.tone(data["time"], data["v(load)"], CARRIER_HZ, *WINDOW_S))
        supply = -rfmeasure.mean(data["time"], data["i(vcc)"], *WINDOW_S)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    return Point(amp, rfmeasure.power_dbm(amplitude, load), 1e3 * supply)


def crossing(points, value, wanted):
    """value() interpolated where the sweep first crosses wanted, as (low, high, weight), or None."""
    for low, high in zip(points, points[1:]):
        if (value(low) - wanted) * (value(high) - wanted) <= 0 and value(low) != value(high):
            return low, high, (wanted - value(low)) / (value(high) - value(low))
    return None


def figures(points, collector_dbm=RFOUT_DBM + MATCH_LOSS_DB):
    """Gain change and supply current at the collector power of the 6 dBm point, and the collector P1dB.

    The gain of each drive is taken against the smallest drive's, which must be the first."""
    if len(points) < 2 or any(later.drive_a <= earlier.drive_a for earlier, later in zip(points, points[1:])):
        raise BenchError("the sweep needs two or more drives in increasing order")
    reference = points[0].collector_dbm - 20 * math.log10(points[0].drive_a)

    def gain(point):
        return point.collector_dbm - 20 * math.log10(point.drive_a) - reference

    result = {}
    if found := crossing(points, lambda point: point.collector_dbm, collector_dbm):
        low, high, weight = found
        result["gain_change_db"] = gain(low) + weight * (gain(high) - gain(low))
        result["supply_ma"] = low.supply_ma + weight * (high.supply_ma - low.supply_ma)
    if found := crossing(points, gain, -COMPRESSION_DB):
        low, high, weight = found
        result["p1db_dbm"] = low.collector_dbm + weight * (high.collector_dbm - low.collector_dbm)
    return result


def bench(arguments):
    settings = {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("dir", "header", "corner")}
    for key, value in settings.items():
        if not value:
            print(f"error: SIGNOFF_{key.upper()} is not set", file=sys.stderr)
            return 1
    folder = Path(settings["dir"])
    cases = list(itertools.product(CURRENTS_MA, FEEDS_OHM, LOADS_OHM))

    def one(case):
        current, feed, load = case
        where = folder / f"i{current:g}_f{feed:g}_l{load:g}"
        vbias = bias_voltage(settings, where, feed, current * 1e-3)
        inductor = tuning_inductor(settings, where, vbias, feed, load)
        points = [drive(settings, where, vbias, feed, load, inductor, number, amp) for number, amp in enumerate(DRIVES_A)]
        return figures(points)

    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(one, cases))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows = ["current_ma\tfeed_ohm\tload_ohm\tgain_change_db\tsupply_ma\tp1db_dbm"]
    missing = 0
    for (current, feed, load), result in zip(cases, results):
        cells = [f"{result[key]:.3f}" if key in result else "" for key in ("gain_change_db", "supply_ma", "p1db_dbm")]
        missing += cells.count("")
        rows.append(f"{current:g}\t{feed:g}\t{load:g}\t" + "\t".join(cells))
    (folder / TABLE).write_text("\n".join(rows) + "\n")
    print(f"cases = {len(cases)}")
    print(f"missing = {missing}")
    return 0


# record

CONFIG = ROOT / "build" / "stage_sweep" / "stage_sweep.toml"
BENCH_ENTRY = """
[[bench]]
name = "stage_sweep"
command = "python3 -B -m benches.stage_sweep bench --jobs 8"
"""
CORNERS = ("slow", "tt")


def record(arguments):
    out = Path(arguments.out)
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text((ROOT / "signoff" / "sikpa.toml").read_text() + BENCH_ENTRY)
    tree = records.commit()
    runs = CONFIG.parent / "run"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "stage_sweep", "--corner", ",".join(CORNERS), "--samples", "0",
               "--out", str(runs.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = ["Generated by `make stage-sweep` (python3 -m benches.stage_sweep record doc/records/stage_sweep.md); "
             f"edit the script, not this file. Tree at {tree}.", "", "# Output stage drive sweep", "",
             "The output stage of cells/output_stage.sp, from its schematic, is driven at 60 GHz through the interstage of",
             "cells/sikpa.sp by a Norton source at the driver collector (300 ohm). Its base is fed from an ideal bias voltage",
             "through the feed resistor, which is set for the quiescent current, and its collector sees the load resistor with",
             "an ideal inductor that cancels the collector's own susceptance at 60 GHz. Each case runs eight 3 ns transients.",
             f"The gain change and the supply current are read at {RFOUT_DBM + MATCH_LOSS_DB:g} dBm at the collector, the",
             f"6 dBm point behind an output match that loses {MATCH_LOSS_DB:g} dB, and the gain is taken against the smallest",
             "drive's. Figures are read linearly between the runs either side of them; an empty cell was not crossed.", ""]
    failed = done.returncode != 0
    for corner in CORNERS:
        table = runs / "spec" / "stage_sweep" / corner / TABLE
        try:
            rows = [row.split("\t") for row in table.read_text().strip().split("\n")[1:]]
        except OSError:
            rows, failed = [], True
        lines += [f"## {corner}", ""]
        if not rows:
            lines += ["No table: the bench did not finish at this corner.", ""]
            continue
        lines += ["| Quiescent (mA) | Feed (ohm) | Load (ohm) | Gain change (dB) | Supply (mA) | Collector P1dB (dBm) |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {' | '.join(row)} |" for row in rows]
        lines.append("")
    if failed:
        lines += ["## Failures", "", f"`{' '.join(command)}` exited with {done.returncode}.", ""]
        lines += [f"    {line}" for line in (done.stdout + done.stderr).strip().split("\n")[-8:]]
        lines.append("")
    lines += [f"Command: `{' '.join(command)}`.", ""]
    out.write_text("\n".join(lines))
    print(done.stdout, end="")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output stage alone: drive sweeps at 60 GHz.")
    modes = parser.add_subparsers(dest="mode", required=True)
    run = modes.add_parser("bench", help="the command bench, with SIGNOFF_DIR and SIGNOFF_HEADER set")
    run.add_argument("--jobs", type=int, default=JOBS, choices=range(1, 17))
    write = modes.add_parser("record", help="run the bench at slow and tt through signoff sim and write the record")
    write.add_argument("out", help="record to write, for example doc/records/stage_sweep.md")
    arguments = parser.parse_args(argv)
    return bench(arguments) if arguments.mode == "bench" else record(arguments)


if __name__ == "__main__":
    sys.exit(main())
