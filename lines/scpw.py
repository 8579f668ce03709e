#!/usr/bin/env python3
"""RLRC ladders of S-CPW lines: python3 lines/scpw.py TABLE -o OUT.sp

The model is the RLRC line of X. Tang, "Contribution of S-CPW slow-wave lines to the performance
of a millimetre-wave front-end in advanced CMOS technology", PhD thesis, University of Grenoble,
2012, chapter II, section 3.1.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIGHT_M_S = 299_792_458.0
Q_HZ = 60e9
TOP_HZ = 110e9
SECTIONS_PER_WAVELENGTH = 20

DEFAULTS = {"eps_eff": 16.0, "q60": 20.0, "series_share": 0.5}
REQUIRED = ("name", "z0", "length_um")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class TableError(Exception):
    pass


@dataclass
class Line:
    name: str
    z0: float
    length_um: float
    eps_eff: float = DEFAULTS["eps_eff"]
    q60: float = DEFAULTS["q60"]
    series_share: float = DEFAULTS["series_share"]

    @property
    def sections(self):
        longest = LIGHT_M_S / math.sqrt(self.eps_eff) / TOP_HZ / SECTIONS_PER_WAVELENGTH
        return max(1, math.ceil(self.length_um * 1e-6 / longest * (1 - 1e-9)))

    def per_metre(self):
        """L, C, R and R_b per unit length (R_b in ohm m, since the shunt branch of a piece dx has R_b/dx)."""
        velocity = LIGHT_M_S / math.sqrt(self.eps_eff)
        omega = 2 * math.pi * Q_HZ
        inductance = self.z0 / velocity
        capacitance = 1 / (self.z0 * velocity)
        alpha = omega / velocity / (2 * self.q60)
        resistance = 2 * self.z0 * self.series_share * alpha
        conductance = 2 * (1 - self.series_share) * alpha / self.z0
        return inductance, capacitance, resistance, conductance / (omega * capacitance) ** 2


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: {key} must be a finite number, not {value!r}")
    if key == "series_share":
        if not 0 <= value <= 1:
            raise TableError(f"{where}: series_share must be from 0 to 1, not {value}")
    elif value <= 0:
        raise TableError(f"{where}: {key} must be positive, not {value}")
    elif key == "eps_eff" and value < 1:
        raise TableError(f"{where}: eps_eff must be at least 1, not {value}")
    return float(value)


def load_table(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not valid TOML: {error}") from None

    unknown = set(table) - {"line"}
    if unknown:
        raise TableError(f"{path}: unknown key {', '.join(sorted(unknown))} (only [[line]] entries are read)")
    entries = table.get("line")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path} has no [[line]] entry")

    lines, seen = [], {}
    for index, entry in enumerate(entries, 1):
        where = f"{path}, line entry {index}"
        if not isinstance(entry, dict):
            raise TableError(f"{where} is not a table")
        unknown = set(entry) - set(REQUIRED) - set(DEFAULTS)
        if unknown:
            raise TableError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        missing = [key for key in REQUIRED if key not in entry]
        if missing:
            raise TableError(f"{where}: {', '.join(missing)} missing")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise TableError(f"{where}: the name {name!r} is not a SPICE subcircuit name")
        where = f"{path}, line {name}"
        if name.lower() in seen:
            raise TableError(f"{where}: the name is used by entry {seen[name.lower()]} too")
        seen[name.lower()] = index
        values = {key: _number(where, key, entry[key]) for key in entry if key != "name"}
        lines.append(Line(name=name, **values))
    return lines


def ladder(line):
    inductance, capacitance, resistance, strip = line.per_metre()
    count = line.sections
    piece = line.length_um * 1e-6 / count
    series_r, series_l = resistance * piece / 2, inductance * piece / 2
    shunt_c, shunt_r = capacitance * piece, strip / piece

    text = [f"* {line.name}: {line.z0:g} ohm, {line.length_um:g} um, eps_eff {line.eps_eff:g}, Q {line.q60:g} at 60 GHz, "
            f"series share {line.series_share:g}, {count} sections of {piece * 1e6:.4g} um",
            f".subckt {line.name} a b g"]
    for k in range(1, count + 1):
        left = "a" if k == 1 else f"n{k - 1}"
        right = "b" if k == count else f"n{k}"
        # A zero resistor is left out rather than written as 0 ohm, which SPICE refuses.
        if series_r > 0:
            text += [f"r{k}a {left} p{k} {series_r:.6e}", f"l{k}a p{k} m{k} {series_l:.6e}",
                     f"l{k}b m{k} q{k} {series_l:.6e}", f"r{k}b q{k} {right} {series_r:.6e}"]
        else:
            text += [f"l{k}a {left} m{k} {series_l:.6e}", f"l{k}b m{k} {right} {series_l:.6e}"]
        if shunt_r > 0:
            text += [f"rb{k} m{k} s{k} {shunt_r:.6e}", f"c{k} s{k} g {shunt_c:.6e}"]
        else:
            text += [f"c{k} m{k} g {shunt_c:.6e}"]
    text.append(f".ends {line.name}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write S-CPW RLRC ladders as SPICE subcircuits.")
    parser.add_argument("table", help="TOML table of lines, for example lines/lines.toml")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        lines = load_table(arguments.table)
    except TableError as error:
        print(f"scpw: {error}", file=sys.stderr)
        return 1

    head = [f"* S-CPW line ladders, generated by lines/scpw.py from {arguments.table}",
            "* Build product: edit the table and rebuild rather than this file.", ""]
    body = "\n\n".join(ladder(line) for line in lines)
    output = Path(arguments.output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("\n".join(head) + "\n" + body + "\n")
    except OSError as error:
        print(f"scpw: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
