"""Sequencer smoke testbench in Icarus."""

import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "sequencer_smoke_tb.sv", ROOT / "rtl" / "sequencer.sv"]


def smoke_problems(returncode, output):
    lines = output.splitlines()
    problems = [line for line in lines if line.startswith("FAIL")]
    if returncode != 0:
        problems.append(f"vvp exited with {returncode}")
    if not any(line.startswith("PASS:") for line in lines):
        problems.append("no PASS line")
    return problems


class SmokeVerdict(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(smoke_problems(0, "PASS: sequencer smoke, 12 checks\n"), [])

    def test_fail_line_next_to_pass(self):
        log = "FAIL: cb_en late (at 30.0 ns)\nPASS: sequencer smoke, 12 checks\n"
        self.assertEqual(smoke_problems(0, log), ["FAIL: cb_en late (at 30.0 ns)"])

    def test_missing_pass(self):
        self.assertEqual(smoke_problems(0, "VCD info: dumpfile\n"), ["no PASS line"])

    def test_crash(self):
        self.assertIn("vvp exited with 1", smoke_problems(1, "PASS: sequencer smoke, 3 checks\n"))


class SequencerSmoke(unittest.TestCase):
    def test_smoke_testbench(self):
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} not found")
        with tempfile.TemporaryDirectory() as scratch:
            image = pathlib.Path(scratch) / "sequencer_smoke.vvp"
            compiled = subprocess.run(
                ["iverilog", "-g2012", "-Wall", "-s", "sequencer_smoke_tb", "-o", str(image)]
                + [str(source) for source in SOURCES],
                capture_output=True, text=True, timeout=120)
            self.assertEqual(compiled.returncode, 0, "compile failed:\n" + compiled.stderr)

            run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                 timeout=300)
            problems = smoke_problems(run.returncode, run.stdout + run.stderr)
            self.assertEqual(problems, [], "\n" + run.stdout + run.stderr)


if __name__ == "__main__":
    unittest.main()
