"""Deck assembly, ngspice runs and HBT probes shared by the command benches of sikpa."""

import os
import re
import subprocess
from pathlib import Path

import numpy

from benches.rfmeasure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
HBT = "npn13g2"
CONDUCTING_A = 1e-6
# Lines of an ngspice log that make a run worthless.
ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*mismatched xspice/co-simulator.*"
                    r"|.*unable to open input file.*|.*no such vector.*)$")


class BenchError(Exception):
    pass


def environment():
    """The settings that the sign-off tool passes to a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vddl", "vdd")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; this command runs under the sign-off tool") from None


def fixture(name, folder):
    """A bench include with its own includes and $ROOT made absolute for a deck in another folder."""
    text = (ROOT / "benches" / name).read_text()
    text = re.sub(r"(?im)^\.include\s+\.\./cells/", f".include {ROOT}/cells/", text)
    text = re.sub(r"(?im)^\.include\s+(?=supplies\.inc)", f".include {ROOT}/benches/", text)
    # ngspice lowers the case of sim_args, so the model file is linked under a lower-case name.
    if "$ROOT/build/seq/sequencer.vvp" in text:
        link = Path(folder) / "sequencer.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build" / "seq" / "sequencer.vvp")
        text = text.replace("$ROOT/build/seq/sequencer.vvp", "./sequencer.vvp")
    return text.replace("$ROOT", str(ROOT))


def deck(title, settings, *parts):
    return "\n".join([f"* {title}", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"', *parts, ".end", ""])


def run(folder, name, text):
    """Run one deck in the bench folder and return its log, failing on any ngspice error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if found := ERRORS.search(log):
        raise BenchError(f"{name}: ngspice reported '{found[1].strip()}'; see {folder / name}.log")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    return log


def printed(log, names):
    """Values that a deck printed as 'name = number'."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"the run printed no value of {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"{name} = {match[1]} is not a number") from None
    return found


def load(folder, name, names):
    try:
        return read_wrdata(Path(folder) / name, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# HBT probes

def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[;$].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, subcircuit)])} of every .subckt in the text, names in lower case."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found.setdefault(words[1], (ports, []))
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word and word != "params:"]
            current[1].append((words[0], plain[:-1], plain[-1]))
    return found


def hbt_probes(texts, instance="xdut", top="sikpa", nodes=None):
    """(path, collector vector, emitter vector, collector-current vector) for every npn13G2 under the instance.

    The first text that defines a subcircuit wins, as in ngspice, so the extracted netlist goes first.
    """
    library = {}
    for text in texts:
        for name, body in subcircuits(text).items():
            library.setdefault(name, body)
    if top not in library:
        raise BenchError(f"the netlists define no subcircuit {top}")
    ports = library[top][0]
    outer = dict(zip(ports, nodes or [f"{instance}.{port}" for port in ports]))
    found = []

    def walk(name, path, mapping):
        for child, child_nodes, kind in library[name][1]:
            inner = f"{path}.{child}"
            if kind == HBT:
                collector, _, emitter = (mapping.get(node, f"{path}.{node}") for node in child_nodes[:3])
                found.append((inner, f"v({collector})", f"v({emitter})", f"@q.{inner}.q{HBT}[ic]"))
            elif kind in library:
                if len(child_nodes) != len(library[kind][0]):
                    raise BenchError(f"{inner} has {len(child_nodes)} nodes, and {kind} has {len(library[kind][0])} ports")
                walk(kind, inner, dict(zip(library[kind][0], (mapping.get(node, f"{path}.{node}") for node in child_nodes))))

    walk(top, instance, outer)
    if not found:
        raise BenchError(f"no {HBT} was found under {instance}")
    return found


TOP_NODES = ["rfin", "rfout", "vcc", "vddl", "0", "iref", "cb_en", "bias_en"]


def schematic(path):
    """The text of a schematic file followed by the files that it includes, in turn."""
    path = Path(path)
    text = path.read_text()
    parts = [text]
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        included = (path.parent / name.strip("'\"")).resolve()
        if included.suffix == ".sp" and included.parent == ROOT / "cells":
            parts.append(schematic(included))
    return "\n".join(parts)


def amplifier_probes(settings):
    """Probes of every HBT in the amplifier that the bench decks instantiate as xdut."""
    netlist = Path(settings["netlist"]).read_text()
    return hbt_probes([netlist, schematic(ROOT / "cells" / "sikpa.sp"), (ROOT / "cells" / "driver.sp").read_text()],
                      nodes=TOP_NODES)


def vce_conducting(data, probes, start=None, stop=None):
    """The highest Vce of any conducting HBT over the window, with the device and the time."""
    time = data["time"]
    inside = numpy.ones(len(time), bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    worst = (-numpy.inf, "", numpy.nan)
    for path, collector, emitter, current in probes:
        vce = (data[collector] if collector != "v(0)" else 0) - (data[emitter] if emitter != "v(0)" else 0)
        on = inside & (data[current] > CONDUCTING_A)
        if numpy.any(on):
            index = numpy.argmax(numpy.where(on, vce, -numpy.inf))
            if vce[index] > worst[0]:
                worst = (float(vce[index]), path, float(time[index]))
    return worst


def probe_vectors(probes):
    return list(dict.fromkeys(vector for probe in probes for vector in probe[1:] if vector != "v(0)"))
