#!/usr/bin/env python3
"""Results tables of README.md and doc/datasheet.md, from the values of one signoff run.

    python3 doc/results.py --run "LABEL" signoff/sikpa.toml=RUN/sikpa/spec/values.csv \
        signoff/sikpa_core.toml=RUN/sikpa_core/spec/values.csv signoff/driver.toml=RUN/driver/spec/values.csv

Both tables are written between the markers '<!-- results: ... -->' and '<!-- end results -->' of
each file, so the two documents always quote the same run.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "slow_cold", "fast"]
BEGIN = re.compile(r"<!-- results: (readme|datasheet)[^>]*-->")
END = "<!-- end results -->"

# The view that each bench simulates
VIEWS = {
    "twotone": "core extracted, 50 ohm source at the interstage",
    "model": "model, fitted to the core and driver extracted",
    "seqtest": "RTL and model in Icarus",
    "flow": "routed sequencer",
    "corewake": "core extracted",
    "pdown": "core and driver extracted, sequencer on kit cells",
    "supply_order": "core and driver extracted, sequencer on kit cells",
}
TRANSISTORS = "core and driver extracted"


class ResultsError(Exception):
    pass


def load_rows(config):
    """The [[spec]] rows of a configuration and of the file it includes, in order."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    rows = []
    if "include" in data:
        rows += load_rows(data["include"])
    return rows + data.get("spec", [])


def load_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    values = {}
    for record in records:
        try:
            name, where, value = record["row"], record["where"], float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}: unreadable record {record}") from None
        if math.isnan(value):
            raise ResultsError(f"{path}: {name} at {where} is not a number")
        values.setdefault(name, []).append((where, value))
    return values


def worst(row, pairs):
    """The value furthest towards the row's limit, or None."""
    if not pairs:
        return None
    pick = min if "min" in row and "max" not in row else max
    return pick(pairs, key=lambda pair: pair[1])


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def number(value):
    """Four significant digits, in plain notation from 0.001 up."""
    if value == int(value) and abs(value) < 1e5:
        return f"{int(value)}"
    if not 1e-3 <= abs(value) < 1e5:
        return f"{value:.3g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def status(row, pairs):
    if not pairs:
        text = "not measured"
    else:
        text = "met" if all(meets(row, value) for _, value in pairs) else "missed"
    return f"{text} (stretch)" if row.get("stretch") else text


def view(row):
    return VIEWS.get(row["figure"].split(".")[0], TRANSISTORS)


def corner_of(where):
    return where.split()[0]


def tables(configs):
    readme = ["| Row | Limit | Worst | Where | View | Status |", "|---|---|---|---|---|---|"]
    legend = ["", "| Row | What it judges |", "|---|---|"]
    sheet = ["| Row | Limit | " + " | ".join(CORNERS) + " | View | Status |", "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config, values_path in configs:
        values = load_values(values_path)
        rows = load_rows(config)
        unknown = set(values) - {row["name"] for row in rows}
        if unknown:
            raise ResultsError(f"{values_path}: rows not in {config}: {', '.join(sorted(unknown))}")
        for row in rows:
            pairs = values.get(row["name"], [])
            unit = f" {row['unit']}" if row.get("unit") else ""
            found = worst(row, pairs)
            cells = []
            for corner in CORNERS:
                at = worst(row, [pair for pair in pairs if corner_of(pair[0]) == corner])
                cells.append(number(at[1]) if at else "")
            name = row["name"] if config.endswith("sikpa.toml") else f"{row['name']} ({Path(config).stem})"
            readme.append(f"| {name} | {limit(row)} | {number(found[1]) + unit if found else ''} | "
                          f"{found[0] if found else ''} | {view(row)} | {status(row, pairs)} |")
            sheet.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {view(row)} | {status(row, pairs)} |")
            about = row.get("about", "").replace("|", "\\|")
            legend.append(f"| {name} | {about} |")
    return {"readme": readme, "datasheet": sheet + legend}


def fill(path, label, made):
    text = path.read_text()
    start = BEGIN.search(text)
    if not start:
        raise ResultsError(f"{path}: no results marker")
    end = text.find(END, start.end())
    if end < 0:
        raise ResultsError(f"{path}: no end marker")
    kind = start.group(1)
    marker = f"<!-- results: {kind}, generated by doc/results.py from {label} -->"
    lines = [marker, f"From {label}.", "", *made[kind]]
    path.write_text(text[:start.start()] + "\n".join(lines) + "\n" + text[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--files", nargs="+", default=["README.md", "doc/datasheet.md"])
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES")
    args = parser.parse_args(argv)
    try:
        configs = []
        for pair in args.pairs:
            config, separator, values = pair.partition("=")
            if not separator:
                raise ResultsError(f"{pair}: expected CONFIG=VALUES")
            configs.append((config, values))
        made = tables(configs)
        for name in args.files:
            fill(ROOT / name, args.run, made)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
