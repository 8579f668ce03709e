#!/usr/bin/env python3
"""Gain drop and PAE at 6 dBm out, and OP1dB, at 60 GHz: python3 benches/compress.py TEMPLATE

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
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# A command bench may write only in its run folder, so no bytecode cache is left beside the scripts.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402

CARRIER_HZ = 60e9
STOP_S = 3e-9
WINDOW_S = (2e-9, 3e-9)
SAVED_FROM_S = 1.9e-9
MAX_STEP_S = 0.2e-12

TARGET_DBM = 6.0
COMPRESSION_DB = 1.0
TOLERANCE_DB = 0.05
RUNS_TARGET = 5
RUNS_COMPRESSION = 4
MAX_PIN_DBM = 10.0
LARGEST_STEP_DB = 6.0
SLOPE_SPAN_DB = 0.3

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

def _next_drive(tried, ceiling):
    """Next drive in dBm from (drive, error) pairs, the error rising with the drive and wanted at zero."""
    below = sorted((x, e) for x, e in tried if e < 0)
    above = sorted((x, e) for x, e in tried if e > 0)
    if below and above:
        (low, low_error), (high, high_error) = below[-1], above[0]
        if low >= high:
            raise SearchError(f"the response is not monotonic in the drive ({low:.2f} dBm reads below the goal, {high:.2f} dBm above)")
        # False position kept off the bracket ends, so that one stale end cannot stall it
        guess = low - low_error * (high - low) / (high_error - low_error)
        margin = 0.1 * (high - low)
        return min(max(guess, low + margin), high - margin)

    # Extrapolate from the point nearest the goal. Points closer than SLOPE_SPAN_DB give a noisy slope, so
    # the slope comes from the nearest point beyond that, or is taken as 1 dB/dB.
    side = below or above
    x, e = side[-1] if below else side[0]
    apart = [(abs(x - other), other, error) for other, error in side if abs(x - other) >= SLOPE_SPAN_DB]
    slope = 1.0
    if apart:
        _, other, error = min(apart)
        if (e - error) / (x - other) > 0.2:
            slope = (e - error) / (x - other)
    step = max(-LARGEST_STEP_DB, min(LARGEST_STEP_DB, -e / slope))
    if below and x >= ceiling:
        return None
    return min(x + step, ceiling)


def search(measure, error, done, start, known, runs, ceiling, goal):
    """The first drive that is done, from at most runs calls of measure(pin_dbm)."""
    for point in known:
        if done(point):
            return point
    tried = [(point.pin_dbm, error(point)) for point in known]
    drive = min(start, ceiling) if not tried else _next_drive(tried, ceiling)
    closest, unreachable = None, f"{goal} is not reached at the largest allowed drive, {ceiling:g} dBm available"
    for _ in range(runs):
        if drive is None:
            raise SearchError(unreachable)
        point = measure(drive)
        if done(point):
            return point
        tried.append((point.pin_dbm, error(point)))
        if closest is None or abs(tried[-1][1]) < abs(error(closest)):
            closest = point
        drive = _next_drive(tried, ceiling)
    if drive is None:
        raise SearchError(unreachable)
    raise SearchError(f"{goal} is not found within {TOLERANCE_DB} dB in {runs} runs (closest: {closest.pout_dbm:.3f} dBm out "
                      f"at {closest.pin_dbm:.3f} dBm in)")


def compression(measure, s21_db, ceiling=MAX_PIN_DBM):
    """Figures of the two searches. measure(pin_dbm) simulates one drive and returns a Drive."""
    points = []

    def logged(pin_dbm):
        point = measure(pin_dbm)
        points.append(point)
        return point

    def drop(point):
        return s21_db - point.gain_db

    target = search(logged, lambda p: p.pout_dbm - TARGET_DBM, lambda p: abs(p.pout_dbm - TARGET_DBM) <= TOLERANCE_DB,
                    TARGET_DBM - s21_db, [], RUNS_TARGET, ceiling, f"{TARGET_DBM:g} dBm output")
    # Stepped on the drop in dB, which grows nearly as the input power in watts below compression.
    compressed = search(logged, lambda p: 10 * math.log10(max(drop(p), 1e-3) / COMPRESSION_DB),
                        lambda p: abs(drop(p) - COMPRESSION_DB) <= TOLERANCE_DB,
                        None, list(points), RUNS_COMPRESSION, ceiling, f"a gain {COMPRESSION_DB:g} dB below S21")

    if not target.pdc_w > 0:
        raise SearchError(f"the supplies deliver {target.pdc_w:.4g} W at the {TARGET_DBM:g} dBm point, so PAE has no meaning")
    pae = 100 * (10 ** (target.pout_dbm / 10) - 10 ** (target.pin_dbm / 10)) * 1e-3 / target.pdc_w
    figures = {"gain_drop_6dbm_db": drop(target), "pae_6dbm_pct": pae, "op1db_dbm": compressed.pout_dbm}
    return figures, points


# ngspice decks

class Bench:
    def __init__(self, template, header, netlist, folder, corner=""):
        self.header, self.netlist, self.folder, self.corner = Path(header), Path(netlist), Path(folder), corner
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
        title = f"* compress {name}" + (f" at {self.corner}" if self.corner else "")
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                          circuit, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          *control, ".endc", ".end", ""])

    def _run(self, name, deck, data, scale):
        (self.folder / f"{name}.sp").write_text(deck)
        (self.folder / data).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        try:
            with open(log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
        text = log.read_text(errors="replace")
        if found := ERRORS.search(text):
            raise SimulationError(f"{name}: ngspice reported '{found[0].strip()}'; see {log}")
        if done.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
        if "Transient op finished" in text:
            print(f"note: {name}: the operating point converged only by ngspice's transient fallback", file=sys.stderr)
        try:
            return rfmeasure.read_wrdata(self.folder / data, scale=scale)
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}") from None

    def small_signal_db(self):
        data = self._run("compress_ac", self._deck("ac", 0, ["ac lin 1 60g 60g", "wrdata compress_ac.dat v(rfout)"]),
                         "compress_ac.dat", "frequency")
        if "v(rfout)" not in data:
            raise SimulationError("compress_ac: v(rfout) is missing from the output")
        return 20 * math.log10(2 * abs(data["v(rfout)"][0]))

    def measure(self, pin_dbm):
        self.runs += 1
        name, amp = f"compress_tran{self.runs}", amplitude(pin_dbm)
        nodes = [f"v({node.lower()})" for ends in self.supplies.values() for node in ends if not grounded(node)]
        vectors = ["v(rfout)", "i(vvcc)", "i(vvddl)", *dict.fromkeys(nodes)]
        control = [f"save {' '.join(vectors)}", f"tran {MAX_STEP_S:g} {STOP_S:g} {SAVED_FROM_S:g} {MAX_STEP_S:g}",
                   f"wrdata {name}.dat {' '.join(vectors)}"]
        data = self._run(name, self._deck(f"tran {self.runs}, amp {amp:.6g} V", amp, control), f"{name}.dat", "time")
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise SimulationError(f"{name}: {', '.join(missing)} missing from the output")
        time = data["time"]
        if time[-1] < STOP_S * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient ended at {time[-1]:.4g} s, before {STOP_S:g} s")

        power = 0.0
        for source, ends in self.supplies.items():
            plus, minus = (0.0 if grounded(node) else data[f"v({node.lower()})"] for node in ends)
            power = power - (plus - minus) * data[f"i({source})"]
        try:
            pout = rfmeasure.power_dbm(rfmeasure.tone(time, data["v(rfout)"], CARRIER_HZ, *WINDOW_S))
            pdc = rfmeasure.mean(time, power, *WINDOW_S)
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}") from None
        point = Drive(amp, pin_dbm, pout, pdc)
        print(f"run {self.runs}: amp {amp:.5g} V, pin {pin_dbm:.3f} dBm, pout {pout:.3f} dBm, gain {point.gain_db:.3f} dB, "
              f"pdc {pdc * 1e3:.3f} mW", file=sys.stderr)
        return point


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compression figures at 60 GHz from a circuit template.")
    parser.add_argument("template", help="SPICE circuit following the contract in this script's header")
    parser.add_argument("--max-pin-dbm", type=float, default=MAX_PIN_DBM, help="largest available input power tried")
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
                      os.environ.get("SIGNOFF_CORNER", ""))
        s21_db = bench.small_signal_db()
        print(f"small-signal S21 at 60 GHz: {s21_db:.3f} dB", file=sys.stderr)
        figures, _ = compression(bench.measure, s21_db, arguments.max_pin_dbm)
    except (TemplateError, SimulationError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
