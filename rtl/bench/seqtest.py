#!/usr/bin/env python3
"""Sequencer bench in Icarus: the testbench with the model at each corner, and the reset test."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

CORNERS = ("tt", "slow", "slow_cold", "fast")
SUMMARY = re.compile(r"summary: checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def parse_summary(text):
    """Failures and unknown outputs from one testbench log."""
    errors = [line for line in text.splitlines() if "ERROR" in line or "watchdog" in line]
    if errors:
        raise BenchError(f"simulator or watchdog message: {errors[0].strip()}")
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]}")
    checks, failures, unknown = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError("summary line with no checks")
    return failures, unknown


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran out of time, see {log}")
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def simulations(root, model_dir):
    """Name, top module, sources, included files, options and plusargs of every run."""
    sequencer = root / "rtl" / "sequencer.sv"
    testbench = root / "rtl" / "bench" / "seqtest_tb.sv"
    reset_bench = root / "rtl" / "bench" / "seqreset_tb.sv"
    model = model_dir / "sikpa.sv"
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    kit_models = kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    gates = root / "build" / "seq" / "sequencer_synth.v"

    runs = []
    for corner in CORNERS:
        params = model_dir / "params" / f"{corner}.svh"
        runs.append((f"model_{corner}", "seqtest_tb", [testbench, sequencer, model], [params],
                     [f'-DSIKPA_PARAMS="{params}"', "-Wall"], []))
    for clock in ("stopped", "running"):
        plusargs = ["+clock_running"] if clock == "running" else []
        runs.append((f"reset_rtl_clock_{clock}", "seqreset_tb", [reset_bench, sequencer], [],
                     ["-Wall"], plusargs))
        # The kit's models compile with warnings about their specify blocks, which Icarus
        # ignores, so -Wall stays off here.
        runs.append((f"reset_gates_clock_{clock}", "seqreset_tb",
                     [reset_bench, gates, kit_models / "sg13g2_stdcell.v",
                      kit_models / "sg13g2_udp.v"], [], [], plusargs))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/seqtest")))
    parser.add_argument("--model", type=pathlib.Path, default=pathlib.Path("model"),
                        help="folder with sikpa.sv and params/CORNER.svh")
    args = parser.parse_args()

    root = pathlib.Path.cwd().resolve()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    model_dir = args.model.resolve()

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")

        total_failures = 0
        total_unknown = 0
        for name, top, sources, included, options, plusargs in simulations(root, model_dir):
            missing = [str(path) for path in sources + included if not path.is_file()]
            if missing:
                raise BenchError(f"{name}: missing {', '.join(missing)}")
            image = out / f"{name}.vvp"
            run(["iverilog", "-g2012", *options, "-s", top, "-o", str(image),
                 *map(str, sources)], out / f"{name}.compile.log", out)
            text = run(["vvp", "-n", str(image), *plusargs], out / f"{name}.log", out)
            failures, unknown = parse_summary(text)
            print(f"{name}: {failures} failed, {unknown} unknown")
            total_failures += failures
            total_unknown += unknown
    except BenchError as error:
        print(f"seqtest: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
