"""Summary parser of the sequencer bench."""

import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("seqtest", ROOT / "rtl" / "bench" / "seqtest.py")
seqtest = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seqtest)


class Summary(unittest.TestCase):
    def test_known_answer(self):
        log = ("FAIL: READY high while bias_en low (at 95.001 ns)\n"
               "summary: checks=9848 failures=3 unknown_outputs=2\n"
               "rtl/bench/seqtest_tb.sv:386: $finish called at 37585000 (1ps)\n")
        self.assertEqual(seqtest.parse_summary(log), (3, 2))

    def test_missing_summary(self):
        with self.assertRaises(seqtest.BenchError):
            seqtest.parse_summary("FAIL: cb_en late (at 30.000 ns)\n")

    def test_garbled_summary(self):
        for line in ("summary: checks=12 failures=x unknown_outputs=0",
                     "summary: checks=12 failures=0",
                     "summary: checks=12 failures=0 unknown_outputs=0 extra"):
            with self.subTest(line=line), self.assertRaises(seqtest.BenchError):
                seqtest.parse_summary(line + "\n")

    def test_two_summaries(self):
        log = "summary: checks=1 failures=0 unknown_outputs=0\n" * 2
        with self.assertRaises(seqtest.BenchError):
            seqtest.parse_summary(log)

    def test_no_checks(self):
        with self.assertRaises(seqtest.BenchError):
            seqtest.parse_summary("summary: checks=0 failures=0 unknown_outputs=0\n")

    def test_watchdog_before_summary(self):
        log = "seqtest: watchdog at 100000.0 ns\n"
        with self.assertRaises(seqtest.BenchError):
            seqtest.parse_summary(log)

    def test_simulator_error(self):
        log = ("VVP ERROR: %cmp/u operand width mismatch\n"
               "summary: checks=5 failures=0 unknown_outputs=0\n")
        with self.assertRaises(seqtest.BenchError):
            seqtest.parse_summary(log)


if __name__ == "__main__":
    unittest.main()
