#!/usr/bin/env python3
"""Touchstone files of the awake amplifier, one a corner, from the sparam bench's run folders."""

import argparse
import math
import re
import sys
from pathlib import Path

import skrf

from benches.rfmeasure import MeasureError
from benches.sparam_post import check_sweep, figures, load

# sparam_post prints six significant digits, so the read-back S21 may differ by that rounding.
PRINTED_DIGITS = 6


def printed_s21(post_log):
    try:
        text = post_log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {post_log}: {error.strerror}") from None
    found = re.findall(r"^s21_60g_db = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{post_log} should print s21_60g_db once, and prints it {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{post_log} prints s21_60g_db as '{found[0]}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"{post_log} prints s21_60g_db as {value}")
    return value


def view(runs):
    """Which blocks the run simulated from their layouts and which from their schematics."""
    netlists = runs / "netlists"
    if not netlists.is_dir():
        raise MeasureError(f"{netlists} is missing, so the view of the run is unknown")
    extracted, schematic = [], []
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            if not path.name.startswith("sg13g2_"):
                schematic.append(path.name.removesuffix(".schematic.spice"))
        else:
            extracted.append(path.stem)
    parts = []
    if extracted:
        parts.append("extracted " + " ".join(extracted))
    if schematic:
        parts.append("schematic " + " ".join(schematic))
    if not parts:
        raise MeasureError(f"{netlists} holds no netlist of the amplifier's blocks")
    return ", ".join(parts)


def convert(runs, corner, output, config):
    """Write sikpa_CORNER.s2p and return S21 at 60 GHz as read back from it."""
    folder = runs / "spec" / "sparam" / corner
    network = load(folder / "sparam.dat")
    check_sweep(network.f)
    expected = printed_s21(folder / "post.log")

    network.frequency.unit = "ghz"
    network.name = f"sikpa_{corner}"
    network.comments = "\n".join([
        f"sikpa S-parameters, awake, corner {corner}",
        f"run: {folder}",
        f"config: {config}",
        f"view: {view(runs)}",
    ])
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"sikpa_{corner}.s2p"
    network.write_touchstone(path, form="ri", skrf_comment=False, format_spec_A="{:.10e}", format_spec_B="{:.10e}")

    # read back
    try:
        written = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path} does not read back: {error}") from None
    if written.nports != 2 or len(written.f) != len(network.f):
        raise MeasureError(f"{path} reads back as {written.nports} ports and {len(written.f)} points")
    s21 = figures(written)["s21_60g_db"]
    if abs(s21 - expected) > abs(expected) * 10 ** (1 - PRINTED_DIGITS):
        raise MeasureError(f"{path} gives S21 at 60 GHz of {s21:.6g} dB, the bench printed {expected:.6g} dB")
    return path, s21, expected


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim for the sparam bench")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("-o", "--output", type=Path, required=True, help="folder for sikpa_CORNER.s2p")
    parser.add_argument("--config", required=True, help="the configuration that signoff sim ran, named in each file")
    arguments = parser.parse_args()

    failed = False
    for corner in arguments.corners:
        try:
            path, s21, expected = convert(arguments.runs, corner, arguments.output, arguments.config)
        except MeasureError as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{path}: S21 at 60 GHz {s21:.6g} dB, the bench printed {expected:.6g} dB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
