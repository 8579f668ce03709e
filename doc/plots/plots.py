#!/usr/bin/env python3
"""Datasheet plots of sikpa, from the Touchstone files and the model bench's records."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
import skrf  # noqa: E402
from PIL import Image  # noqa: E402

from benches.rfmeasure import MeasureError, read_wrdata  # noqa: E402
from benches.sparam_post import mu  # noqa: E402
from benches.touchstone import view  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent

CORNERS = ["tt", "slow", "slow_cold", "fast"]
COLOURS = {"tt": "#1f77b4", "slow": "#d62728", "slow_cold": "#9467bd", "fast": "#2ca02c"}
CHANNEL_GHZ = (57, 64)
SWEEP_GHZ = (1, 110)
WAKE_LIMIT_NS = 100
MARKER_SPACING_NS = 3
PLOTS = ["sparam", "compression", "wake"]

# datasheet column width at 100 dpi
WIDTH_IN = 6.4
DPI = 100


class PlotError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def short_view(text):
    """What the run took from layouts, from the view line of a run: 'core and driver extracted', or 'schematic'."""
    if not text.startswith("extracted "):
        return "schematic"
    drawn = text.removeprefix("extracted ").split(",")[0].split()
    return "core and driver extracted" if "driver" in drawn else "core extracted"


def read_table(path, columns, increasing):
    """Columns of a csv record as arrays; the header must name exactly these columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {relative(path)}: {getattr(error, 'strerror', None) or error}") from None
    rows = [row for row in rows if row]
    if not rows or [word.strip() for word in rows[0]] != columns:
        raise PlotError(f"{relative(path)} must begin with the header {','.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise PlotError(f"{relative(path)} line {number} is not a row of numbers") from None
        if len(numbers) != len(columns) or not all(map(math.isfinite, numbers)):
            raise PlotError(f"{relative(path)} line {number} does not hold {len(columns)} finite numbers")
        values.append(numbers)
    if len(values) < 2:
        raise PlotError(f"{relative(path)} holds fewer than two rows")
    table = numpy.array(values)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise PlotError(f"{relative(path)}: {increasing} does not increase from row to row")
    return {name: table[:, place] for place, name in enumerate(columns)}


def read_touchstone(path):
    if not path.is_file():
        raise PlotError(f"{relative(path)} is missing; make touchstone writes it")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"{relative(path)} does not read as Touchstone: {error}") from None
    if network.nports != 2:
        raise PlotError(f"{relative(path)} has {network.nports} ports")
    low, high = (value * 1e9 for value in SWEEP_GHZ)
    if network.f[0] > low * 1.000001 or network.f[-1] < high * 0.999999:
        raise PlotError(f"{relative(path)} does not cover {SWEEP_GHZ[0]} to {SWEEP_GHZ[1]} GHz")
    if not numpy.all(numpy.isfinite(network.s)):
        raise PlotError(f"{relative(path)} holds values that are not finite")
    notes = dict(re.findall(r"^(run|config|view): (.+)$", network.comments or "", re.MULTILINE))
    if set(notes) != {"run", "config", "view"}:
        raise PlotError(f"{relative(path)} does not name its run, configuration and view in its comments; "
                        "make touchstone writes them")
    return network, notes


def model_run(model, corner):
    """The run folder of the model bench at one corner, and the view that it simulated.

    make model-params runs signoff sim with --out CORNER/run and copies the records up to CORNER/.
    """
    runs = model / corner / "run"
    folder = runs / "spec" / "model" / corner
    if not folder.is_dir():
        raise PlotError(f"{relative(folder)} is missing, so the run of the model records is unknown; make model-params writes it")
    try:
        return folder, view(runs)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def sequencer_edges(run):
    """cb_en and bias_en rising edges after EN, in ns, from the wake transient of a model run."""
    path = run / "wake.dat"
    names = ("v(en)", "v(cb_en)", "v(bias_en)")
    try:
        data = read_wrdata(path, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    for name in names:
        if name not in data:
            raise PlotError(f"{relative(path)} holds no {name}")
    time = data["time"]
    vddl = float(numpy.max(data["v(en)"]))
    edges = []
    for name in names:
        above = numpy.nonzero(data[name] >= vddl / 2)[0]
        if not len(above) or above[0] == 0:
            raise PlotError(f"{relative(path)}: {name} never rises through half of VDDL")
        index = above[0]
        share = (vddl / 2 - data[name][index - 1]) / (data[name][index] - data[name][index - 1])
        edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return [(edge - edges[0]) * 1e9 for edge in edges[1:]]


def save(figure, path):
    # A 128-colour palette keeps each PNG near a quarter of matplotlib's RGBA size, with no visible loss.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_sparam(touchstone, output):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]}, layout="constrained")
    sources, views = [], set()
    for corner in CORNERS:
        network, notes = read_touchstone(touchstone / f"sikpa_{corner}.s2p")
        frequency = network.f / 1e9
        colour = COLOURS[corner]
        with numpy.errstate(divide="ignore"):
            top.plot(frequency, network.s_db[:, 1, 0], color=colour, label=corner)
            top.plot(frequency, network.s_db[:, 0, 0], color=colour, linestyle="--", linewidth=1)
            top.plot(frequency, network.s_db[:, 1, 1], color=colour, linestyle=":", linewidth=1)
        inside = (frequency >= SWEEP_GHZ[0]) & (frequency <= SWEEP_GHZ[1])
        bottom.plot(frequency[inside], mu(network.s[inside]), color=colour)
        sources.append(f"  {corner}: {notes['run']}, configuration {notes['config']} "
                       f"({relative(touchstone / f'sikpa_{corner}.s2p')})")
        views.add(notes["view"])
    if len(views) != 1:
        raise PlotError(f"the Touchstone files come from different views: {'; '.join(sorted(views))}")
    (full_view,) = views

    for axes in (top, bottom):
        axes.axvspan(*CHANNEL_GHZ, color="0.85", zorder=0)
        axes.grid(True, linewidth=0.4)
    top.plot([], [], color="0.3", label="S21")
    top.plot([], [], color="0.3", linestyle="--", linewidth=1, label="S11")
    top.plot([], [], color="0.3", linestyle=":", linewidth=1, label="S22")
    top.set_ylabel("dB")
    top.set_ylim(-40, 40)
    top.legend(ncol=7, fontsize=7, loc="upper center", handlelength=1.8, columnspacing=1.0)
    top.set_title(f"sikpa S-parameters, transistors ({short_view(full_view)}), sparam bench", fontsize=10)
    bottom.axhline(1, color="black", linewidth=1, linestyle="-.", label="limit")
    bottom.fill_between([], [], color="0.85", label="57 to 64 GHz")
    bottom.set_ylim(0.9, None)
    bottom.set_ylabel("mu")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(*SWEEP_GHZ)
    bottom.legend(fontsize=8, loc="upper right")
    save(figure, output / "sparam.png")
    return [f"sparam.png: S-parameters from the sparam bench, view {full_view}", *sources]


def model_records(model, corner, names):
    """The records of one corner, checked against the copies in the run folder that they came from."""
    folder = model / corner
    run, run_view = model_run(model, corner)
    paths = []
    for name in names:
        path = folder / name
        try:
            same = path.read_bytes() == (run / name).read_bytes()
        except OSError as error:
            raise PlotError(f"cannot read {relative(error.filename)}: {error.strerror}; make model-params writes it") from None
        if not same:
            raise PlotError(f"{relative(path)} differs from the one in {relative(run)}; rerun make model-params")
        paths.append(path)
    return run, run_view, paths


def plot_compression(model, output):
    figure, (power, gain) = pyplot.subplots(1, 2, figsize=(WIDTH_IN, 3.4), layout="constrained")
    columns = ["pin_dbm", "pout_dbm", "gain_db"]
    sources, views = [], set()
    for corner in CORNERS:
        run, run_view, (model_path, transistor_path) = model_records(model, corner, ["amam_model.csv", "amam_transistor.csv"])
        curve = read_table(model_path, columns, "pin_dbm")
        points = read_table(transistor_path, columns, "pin_dbm")
        colour = COLOURS[corner]
        power.plot(curve["pin_dbm"], curve["pout_dbm"], color=colour, label=corner)
        power.plot(points["pin_dbm"], points["pout_dbm"], color=colour, marker="o", markersize=3, linestyle="none")
        gain.plot(curve["pin_dbm"], curve["gain_db"], color=colour)
        gain.plot(points["pin_dbm"], points["gain_db"], color=colour, marker="o", markersize=3, linestyle="none")
        views.add(run_view)
        sources.append(f"  {corner}: {relative(run)} ({relative(model_path)}, {transistor_path.name})")
    if len(views) != 1:
        raise PlotError(f"the model runs come from different views: {'; '.join(sorted(views))}")
    (full_view,) = views

    power.plot([], [], color="0.3", marker="o", markersize=3, linestyle="none", label="transistors")
    power.set_xlabel("input power (dBm)")
    power.set_ylabel("output power (dBm)")
    power.legend(fontsize=8)
    gain.set_xlabel("input power (dBm)")
    gain.set_ylabel("gain (dB)")
    for axes in (power, gain):
        axes.grid(True, linewidth=0.4)
    figure.suptitle(f"sikpa at 60 GHz, model (lines) and transistors ({short_view(full_view)}, points)", fontsize=10)
    save(figure, output / "compression.png")
    return [f"compression.png: AM-AM of the model bench, view {full_view}", *sources]


def plot_wake(model, output):
    figure, (gain, current) = pyplot.subplots(2, 1, figsize=(WIDTH_IN, 5.2), sharex=True, layout="constrained")
    sources, views, edges = [], set(), []
    for corner in CORNERS:
        run, run_view, (model_path, transistor_path) = model_records(model, corner, ["wake_model.csv", "wake_transistor.csv"])
        curve = read_table(model_path, ["time_ns", "gain_db", "icc_ma"], "time_ns")
        points = read_table(transistor_path, ["time_ns", "i1_ma", "i2_ma", "icc_ma"], "time_ns")
        colour = COLOURS[corner]
        gain.plot(curve["time_ns"], curve["gain_db"], color=colour, label=corner)
        current.plot(curve["time_ns"], curve["icc_ma"], color=colour)
        spacing = max(1, round(MARKER_SPACING_NS / float(numpy.median(numpy.diff(points["time_ns"])))))
        current.plot(points["time_ns"], points["icc_ma"], color=colour, marker="o", markersize=2.5, linestyle="none",
                     markevery=spacing)
        current.plot(points["time_ns"], points["i1_ma"], color=colour, linewidth=0.7, linestyle="--")
        current.plot(points["time_ns"], points["i2_ma"], color=colour, linewidth=0.7, linestyle=":")
        views.add(run_view)
        corner_edges = sequencer_edges(run)
        for edge in corner_edges:
            for axes in (gain, current):
                axes.axvline(edge, color=colour, linewidth=0.6, linestyle=(0, (1, 2)))
        edges.append(corner_edges)
        sources.append(f"  {corner}: {relative(run)} ({relative(model_path)}, {transistor_path.name}, wake.dat)")
    if len(views) != 1:
        raise PlotError(f"the model runs come from different views: {'; '.join(sorted(views))}")
    (full_view,) = views

    for name, edge in zip(("cb_en", "bias_en"), numpy.mean(edges, axis=0)):
        gain.text(edge, 0.9, f" {name}", transform=gain.get_xaxis_transform(), fontsize=8)
    for axes in (gain, current):
        axes.axvline(WAKE_LIMIT_NS, color="black", linewidth=1, linestyle="-.")
        axes.grid(True, linewidth=0.4)
    gain.text(WAKE_LIMIT_NS, 0.55, " 100 ns limit", transform=gain.get_xaxis_transform(), fontsize=8,
              backgroundcolor="white")
    gain.set_ylabel("model gain (dB)")
    gain.legend(fontsize=8, ncol=2, loc="center left")
    current.plot([], [], color="0.3", label="VCC, model")
    current.plot([], [], color="0.3", marker="o", markersize=2.5, linestyle="none", label="VCC, transistors")
    current.plot([], [], color="0.3", linewidth=0.7, linestyle="--", label="driver, transistors")
    current.plot([], [], color="0.3", linewidth=0.7, linestyle=":", label="output stage, transistors")
    current.set_ylabel("current (mA)")
    current.set_xlabel("time after EN (ns)")
    current.legend(fontsize=7, loc="upper left")
    gain.set_title(f"sikpa waking, model (lines) and transistors ({short_view(full_view)})", fontsize=10)
    save(figure, output / "wake.png")
    return [f"wake.png: wake records of the model bench and the sequencer edges of its wake transient, view {full_view}",
            *sources]


HEADER = "# Written by doc/plots/plots.py: the runs that each plot in this folder was drawn from."


def write_sources(path, blocks):
    """Replace the blocks of the plots just made and keep the others."""
    kept = {}
    if path.is_file():
        name = None
        for line in path.read_text().splitlines():
            if line.startswith("#"):
                continue
            if line and not line.startswith(" "):
                name = line.split(":", 1)[0]
                kept[name] = []
            if name:
                kept[name].append(line)
    for block in blocks:
        kept[block[0].split(":", 1)[0]] = block
    order = [f"{name}.png" for name in PLOTS]
    text = "\n".join(line for name in sorted(kept, key=lambda name: order.index(name) if name in order else len(order))
                     for line in kept[name])
    path.write_text(f"{HEADER}\n{text}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help="sparam, compression or wake (default: all three)")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "build" / "touchstone")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    unknown = sorted(set(arguments.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot is named {', '.join(unknown)}")

    makers = {"sparam": lambda: plot_sparam(arguments.touchstone, arguments.output),
              "compression": lambda: plot_compression(arguments.model, arguments.output),
              "wake": lambda: plot_wake(arguments.model, arguments.output)}
    blocks, failed = [], False
    for name in dict.fromkeys(arguments.plots or PLOTS):
        try:
            blocks.append(makers[name]())
        except PlotError as error:
            print(f"error: {name}.png: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"wrote {relative(arguments.output / f'{name}.png')}")
    if blocks:
        write_sources(arguments.output / "sources.txt", blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
