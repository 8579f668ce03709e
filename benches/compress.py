#!/usr/bin/env python3
"""Gain drop and PAE at 6 dBm out, and OP1dB, at 60 GHz: python3 -m benches.compress TEMPLATE

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The
template holds the circuit and no analysis, and must contain

    .param amp=0
    vrf rfsrc 0 dc 0 ac 1 sin(0 {amp} 60g)
    rsrc rfsrc rfin 50
    rload rfout 0 50
    vvcc <node> 0 dc {vdd}
    vvddl <node> 0 dc {vddl}

with the amplifier from rfin to rfout (the resistor names are free). amp is the EMF amplitude in
volts behind 50 ohm. Options such as .option method=gear may go in the template too.

Each ngspice run gets a sub-folder of SIGNOFF_DIR named after it, and up to four transients run at once.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from benches import rfmeasure
from benches.rfmeasure import MeasureError

CARRIER_HZ = 60e9
STOP_S = 3e-9
WINDOW_S = (2e-9, 3e-9)
SAVED_FROM_S = 1.9e-9
MAX_STEP_S = 0.2e-12

TARGET_DBM = 6.0
COMPRESSION_DB = 1.0
TOLERANCE_DB = 0.05
MAX_PIN_DBM = 10.0
LARGEST_STEP_DB = 6.0
SLOPE_SPAN_DB = 0.3

# The first round brackets both goals from the small-signal guess of the 6 dBm drive. The second
# tries the estimate of each goal alone, and any later round a pair around it.
FIRST_STEPS_DB = (0.0, 1.2, 2.6, 4.0)
ROUNDS = 4
MOST_JOBS = 4

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|"
                    r"^\s*too (few|many) parameters|can't find model|no such vector")
ANALYSES = re.compile(r"(?im)^\s*(\.(tran|ac|op|dc|noise|tf|pz|sens|disto|sp|control|endc|end|meas\w*|print|plot|four)\b.*)$")


class TemplateError(Exception):
    pass


class SimulationError(Exception):
    pass


class SearchError(Exception):
    pass


@dataclass
class Drive:
    amp: float
    pin_dbm: float
    pout_dbm: float
    pdc_w: float

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


def grounded(node):
    return node.lower() in ("0", "gnd")


def amplitude(pin_dbm):
    """EMF amplitude behind 50 ohm for this available power."""
    return math.sqrt(8 * rfmeasure.LOAD_OHM * 1e-3 * 10 ** (pin_dbm / 10))


# drive search

@dataclass
class Goal:
    """A drive search for error(point) == 0, met while the error lies within band."""
    name: str
    error: object
    band: tuple

    def met(self, point):
        return self.band[0] <= self.error(point) <= self.band[1]


def first_drives(s21_db, ceiling):
    """Drives of the first round in dBm, in increasing order."""
    start = TARGET_DBM - s21_db
    return sorted({round(min(start + step, ceiling), 9) for step in FIRST_STEPS_DB})


def _bracket(tried):
    """The runs either side of the goal nearest to it, as two (drive, error) pairs, or None while one side is empty."""
    below = sorted((x, e) for x, e in tried if e < 0)
    above = sorted((x, e) for x, e in tried if e > 0)
    if not below or not above:
        return None
    low, high = below[-1], above[0]
    if low[0] >= high[0]:
        raise SearchError(f"the response is not monotonic in the drive ({low[0]:.2f} dBm reads below the goal, {high[0]:.2f} dBm above)")
    return low, high


def _estimate(tried, low, high):
    """Drive at zero error inside the bracket, from the cubic through the four runs nearest to it.

    Fewer runs give a lower degree, and false position stands where the curve has no single zero in the bracket.
    """
    (x0, e0), (x1, e1) = low, high
    nearest = sorted(tried, key=lambda pair: (max(x0 - pair[0], pair[0] - x1, 0.0), pair[0]))[:4]
    centre = (x0 + x1) / 2
    coefficients = numpy.polyfit([x - centre for x, _ in nearest], [e for _, e in nearest], len(nearest) - 1)
    zeros = [root.real + centre for root in numpy.roots(coefficients) if abs(root.imag) < 1e-9 and x0 < root.real + centre < x1]
    if len(zeros) == 1:
        return zeros[0]
    return x0 - e0 * (x1 - x0) / (e1 - e0)


def _extrapolate(tried, ceiling):
    """Drive at zero error from the side that has runs, and the slope in error per dB used to get there."""
    below = sorted((x, e) for x, e in tried if e < 0)
    side = below or sorted((x, e) for x, e in tried if e > 0)
    x, e = side[-1] if below else side[0]
    if below and x >= ceiling:
        return None, None
    # Runs closer than SLOPE_SPAN_DB give a noisy slope, so it comes from the nearest run beyond that,
    # or is taken as 1 dB/dB.
    apart = [(abs(x - other), other, error) for other, error in side if abs(x - other) >= SLOPE_SPAN_DB]
    slope = 1.0
    if apart:
        _, other, error = min(apart)
        if (e - error) / (x - other) > 0.2:
            slope = (e - error) / (x - other)
    step = max(-LARGEST_STEP_DB, min(LARGEST_STEP_DB, -e / slope))
    return min(x + step, ceiling), slope


def next_drives(tried, band, ceiling, pair=False):
    """Drives for the next round, from (drive, error) pairs with the error rising with the drive, or None
    when the goal lies above the largest allowed drive.

    Inside a bracket the estimate alone is tried first. A pair stands either side of the estimate,
    half the band's width apart in error, so that one of them meets the goal even when the estimate
    is off by most of the band. It is tried after a miss, and always when the goal lies outside the
    runs so far, where the estimate is an extrapolation.
    """
    half_band = (band[1] - band[0]) / 2
    if bracket := _bracket(tried):
        (low, low_error), (high, high_error) = bracket
        guess = _estimate(tried, *bracket)
        slope = (high_error - low_error) / (high - low)
        spread = half_band / 2 / slope if pair else 0.0
        margin = 0.02 * (high - low)
        drives = {min(max(guess + offset, low + margin), high - margin) for offset in (-spread, spread)}
    else:
        guess, slope = _extrapolate(tried, ceiling)
        if guess is None:
            return None
        spread = half_band / slope
        drives = {min(guess + offset, ceiling) for offset in (-spread, spread)}
    done = {round(x, 9) for x, _ in tried}
    return sorted(drive for drive in {round(drive, 9) for drive in drives} if drive not in done)


def at_goal(points, goal, value):
    """value(point) at zero error of the goal, read between the nearest runs either side of it.

    The run that met the goal must be one of the two; otherwise, or with no run on one side, its own
    value stands. Near 1 dB the drop rises only about 0.3 dB per dB of output, so the hit alone could
    leave OP1dB 0.2 dB off, and PAE moves by about 1% of itself for every 0.05 dB of output.
    """
    hit = min((point for point in points if goal.met(point)), key=lambda point: (abs(goal.error(point)), point.pin_dbm))
    below = [point for point in points if goal.error(point) < 0]
    above = [point for point in points if goal.error(point) >= 0]
    if not below or not above:
        return value(hit)
    low = max(below, key=lambda point: point.pin_dbm)
    high = min(above, key=lambda point: point.pin_dbm)
    if not low.pin_dbm < high.pin_dbm or hit not in (low, high):
        return value(hit)
    weight = -goal.error(low) / (goal.error(high) - goal.error(low))
    return value(low) + weight * (value(high) - value(low))


def compression(measure_all, s21_db, ceiling=MAX_PIN_DBM):
    """Figures of both searches. measure_all(drives) simulates a list of drives in dBm and returns a Drive for each, in
    the same order."""

    def drop(point):
        return s21_db - point.gain_db

    def pae(point):
        if not point.pdc_w > 0:
            raise SearchError(f"the supplies deliver {point.pdc_w:.4g} W at {point.pout_dbm:.3f} dBm out, so PAE has no meaning")
        return 100 * (10 ** (point.pout_dbm / 10) - 10 ** (point.pin_dbm / 10)) * 1e-3 / point.pdc_w

    # The drop is searched in dB, where it grows nearly as the input power below compression.
    target = Goal(f"{TARGET_DBM:g} dBm output", lambda point: point.pout_dbm - TARGET_DBM, (-TOLERANCE_DB, TOLERANCE_DB))
    compressed = Goal(f"a gain {COMPRESSION_DB:g} dB below S21", lambda point: 10 * math.log10(max(drop(point), 1e-3) / COMPRESSION_DB),
                      tuple(10 * math.log10(1 + sign * TOLERANCE_DB / COMPRESSION_DB) for sign in (-1, 1)))
    goals = (target, compressed)

    points = list(measure_all(first_drives(s21_db, ceiling)))
    for round_number in range(ROUNDS + 1):
        open_goals = [goal for goal in goals if not any(goal.met(point) for point in points)]
        if not open_goals:
            break
        if round_number == ROUNDS:
            goal = open_goals[0]
            closest = min(points, key=lambda point: (abs(goal.error(point)), point.pin_dbm))
            raise SearchError(f"{goal.name} is not found within {TOLERANCE_DB} dB in {len(points)} runs (closest: "
                              f"{closest.pout_dbm:.3f} dBm out at {closest.pin_dbm:.3f} dBm in)")
        drives = set()
        for goal in open_goals:
            tried = sorted((point.pin_dbm, goal.error(point)) for point in points)
            found = next_drives(tried, goal.band, ceiling, pair=round_number > 0)
            if found is None:
                raise SearchError(f"{goal.name} is not reached at the largest allowed drive, {ceiling:g} dBm available")
            if not found:
                raise SearchError(f"the search for {goal.name} asks only for drives already run")
            drives.update(found)
        points += measure_all(sorted(drives))

    figures = {"gain_drop_6dbm_db": at_goal(points, target, drop), "pae_6dbm_pct": at_goal(points, target, pae),
               "op1db_dbm": at_goal(points, compressed, lambda point: point.pout_dbm)}
    return figures, points


# ngspice decks

class Bench:
    prefix = "compress"

    def __init__(self, template, header, netlist, folder, corner="", jobs=MOST_JOBS):
        self.header, self.netlist, self.folder, self.corner = Path(header), Path(netlist), Path(folder), corner
        self.jobs = jobs
        self.runs = 0
        try:
            self.circuit = Path(template).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TemplateError(f"cannot read the template {template}: {getattr(error, 'strerror', None) or error}") from None
        self.template = template
        self.supplies = self._check()

    def _check(self):
        text, where = self.circuit, f"the template {self.template}"
        if found := ANALYSES.search(text):
            raise TemplateError(f"{where} must hold the circuit only, and has '{found[1].strip()}'")
        amps = re.findall(r"(?im)^\s*\.param\b.*?\bamp\s*=\s*(\S+)", text)
        if len(amps) != 1 or not re.fullmatch(r"0(\.0*)?", amps[0]):
            raise TemplateError(f"{where} must define .param amp=0 once")
        source = re.search(r"(?im)^vrf\s+(\S+)\s+(\S+)\s+(.*)$", text)
        if not source or source[1].lower() != "rfsrc" or not grounded(source[2]) or not re.fullmatch(
                r"(?i)dc\s+0\s+ac\s+1\s+sin\s*\(\s*0\s+\{\s*amp\s*\}\s+60g\s*\)\s*", source[3]):
            raise TemplateError(f"{where} must have the source 'vrf rfsrc 0 dc 0 ac 1 sin(0 {{amp}} 60g)'")
        for ends, role in (("rfsrc rfin", "source resistor"), ("rfout 0", "load")):
            one, two = ends.split()
            if not re.search(rf"(?im)^r\S*\s+({one}\s+{two}|{two}\s+{one})\s+50(\.0*)?\s*$", text.replace(" gnd", " 0")):
                raise TemplateError(f"{where} must have a 50 ohm {role} from {one} to {two}")
        supplies = {}
        for name, parameter in (("vvcc", "vdd"), ("vvddl", "vddl")):
            lines = re.findall(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s+(.*)$", text)
            if len(lines) != 1 or not re.search(rf"(?i)\{{\s*{parameter}\s*\}}", lines[0][2]):
                raise TemplateError(f"{where} must have one source {name} from {{{parameter}}}")
            supplies[name] = lines[0][:2]
        return supplies

    def _deck(self, name, amp, control):
        circuit = re.sub(r"(?im)^(\s*\.param\b.*?\bamp\s*=\s*)(\S+)", lambda match: f"{match[1]}{amp:.9g}", self.circuit)
        title = f"* {self.prefix} {name}" + (f" at {self.corner}" if self.corner else "")
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                          circuit, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          *control, ".endc", ".end", ""])

    def _run(self, name, deck, data, scale):
        """Runs one deck in its own sub-folder, emptied of an earlier run's files first."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        for old in (f"{name}.sp", f"{name}.log", data):
            (folder / old).unlink(missing_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = folder / f"{name}.log"
        try:
            with open(log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
        text = log.read_text(errors="replace")
        if found := ERRORS.search(text):
            raise SimulationError(f"{name}: ngspice reported '{found[0].strip()}'; see {log}")
        if done.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
        notes = [f"note: {name}: the operating point converged only by ngspice's transient fallback"] \
            if "Transient op finished" in text else []
        try:
            return rfmeasure.read_wrdata(folder / data, scale=scale), notes
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}") from None

    def small_signal_db(self):
        name = f"{self.prefix}_ac"
        data, notes = self._run(name, self._deck("ac", 0, ["ac lin 1 60g 60g", f"wrdata {name}.dat v(rfout)"]), f"{name}.dat",
                                "frequency")
        for note in notes:
            print(note, file=sys.stderr)
        if "v(rfout)" not in data:
            raise SimulationError(f"{name}: v(rfout) is missing from the output")
        return 20 * math.log10(2 * abs(data["v(rfout)"][0]))

    def vectors(self):
        nodes = [f"v({node.lower()})" for ends in self.supplies.values() for node in ends if not grounded(node)]
        return ["v(rfout)", "i(vvcc)", "i(vvddl)", *dict.fromkeys(nodes)]

    def reading(self, name, pin_dbm, amp, data):
        time = data["time"]
        power = 0.0
        for source, ends in self.supplies.items():
            plus, minus = (0.0 if grounded(node) else data[f"v({node.lower()})"] for node in ends)
            power = power - (plus - minus) * data[f"i({source})"]
        try:
            pout = rfmeasure.power_dbm(rfmeasure.tone(time, data["v(rfout)"], CARRIER_HZ, *WINDOW_S))
            pdc = rfmeasure.mean(time, power, *WINDOW_S)
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}") from None
        return Drive(amp, pin_dbm, pout, pdc)

    def describe(self, point):
        return (f"amp {point.amp:.5g} V, pin {point.pin_dbm:.3f} dBm, pout {point.pout_dbm:.3f} dBm, gain {point.gain_db:.3f} dB, "
                f"pdc {point.pdc_w * 1e3:.3f} mW")

    def _transient(self, number, pin_dbm):
        name, amp = f"{self.prefix}_tran{number}", amplitude(pin_dbm)
        vectors = self.vectors()
        control = [f"save {' '.join(vectors)}", f"tran {MAX_STEP_S:g} {STOP_S:g} {SAVED_FROM_S:g} {MAX_STEP_S:g}",
                   f"wrdata {name}.dat {' '.join(vectors)}"]
        data, notes = self._run(name, self._deck(f"tran {number}, amp {amp:.6g} V", amp, control), f"{name}.dat", "time")
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise SimulationError(f"{name}: {', '.join(missing)} missing from the output")
        if data["time"][-1] < STOP_S * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient ended at {data['time'][-1]:.4g} s, before {STOP_S:g} s")
        return self.reading(name, pin_dbm, amp, data), notes

    def measure_all(self, drives):
        """One Drive for each drive in dBm, in the given order, simulated up to jobs at a time."""
        numbers = range(self.runs + 1, self.runs + 1 + len(drives))
        self.runs += len(drives)
        with ThreadPoolExecutor(max_workers=max(1, min(self.jobs, len(drives)))) as pool:
            futures = [pool.submit(self._transient, number, drive) for number, drive in zip(numbers, drives)]
        # Results and failures are reported in drive order, whatever order the runs finished in.
        points = []
        for number, future in zip(numbers, futures):
            point, notes = future.result()
            for note in notes:
                print(note, file=sys.stderr)
            print(f"run {number}: {self.describe(point)}", file=sys.stderr)
            points.append(point)
        return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compression figures at 60 GHz from a circuit template.")
    parser.add_argument("template", help="SPICE circuit following the contract in this script's header")
    parser.add_argument("--max-pin-dbm", type=float, default=MAX_PIN_DBM, help="largest available input power tried")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1),
                        help="ngspice runs at once, each in its own sub-folder")
    arguments = parser.parse_args(argv)

    settings = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        settings[key] = os.environ.get(key, "")
        if not settings[key]:
            print(f"error: {key} is not set", file=sys.stderr)
            return 1
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[key]).is_file():
            print(f"error: {key} names {settings[key]}, which is not a file", file=sys.stderr)
            return 1
    if not Path(settings["SIGNOFF_DIR"]).is_dir():
        print(f"error: SIGNOFF_DIR names {settings['SIGNOFF_DIR']}, which is not a folder", file=sys.stderr)
        return 1

    try:
        bench = Bench(arguments.template, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"],
                      os.environ.get("SIGNOFF_CORNER", ""), arguments.jobs)
        s21_db = bench.small_signal_db()
        print(f"small-signal S21 at 60 GHz: {s21_db:.3f} dB", file=sys.stderr)
        figures, _ = compression(bench.measure_all, s21_db, arguments.max_pin_dbm)
    except (TemplateError, SimulationError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return rfmeasure.print_figures(figures, "error")


if __name__ == "__main__":
    sys.exit(main())
