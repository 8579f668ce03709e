"""Sequencer bench in Icarus, with the model at every corner and the reset test."""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SequencerBench(unittest.TestCase):
    def test_no_failures_and_no_unknown_outputs(self):
        with tempfile.TemporaryDirectory() as scratch:
            run = subprocess.run(
                [sys.executable, "rtl/bench/seqtest.py", "--out", scratch], cwd=ROOT,
                capture_output=True, text=True, timeout=900, env=dict(os.environ))
        log = run.stdout + run.stderr
        self.assertEqual(run.returncode, 0, log)
        self.assertIn("failures = 0\n", run.stdout, log)
        self.assertIn("unknown_outputs = 0\n", run.stdout, log)


if __name__ == "__main__":
    unittest.main()
