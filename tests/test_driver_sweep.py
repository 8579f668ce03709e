"""Readings of the driver sweep and the configuration that it runs from."""

import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

from benches import driver_sweep
from benches.driver_sweep import Point

ROOT = Path(__file__).resolve().parent.parent


class Figures(unittest.TestCase):
    def test_p1db_and_drop_between_runs(self):
        # driver gain 7 dB small signal, dropping 0.5 dB and then 1.5 dB
        points = [Point(-20.0, -2.0, -13.0), Point(-10.0, 6.0, -3.5), Point(0.0, 10.0, 5.5)]
        result, notes = driver_sweep.figures(points, 7.0)
        self.assertEqual(notes, [])
        self.assertAlmostEqual(result["driver_p1db_dbm"], 1.0)
        self.assertAlmostEqual(result["driver_p1db_pin_dbm"], -5.0)
        self.assertAlmostEqual(result["driver_drop_6dbm_db"], 0.5)
        self.assertAlmostEqual(result["driver_out_6dbm_dbm"], -3.5)

    def test_no_compression_within_the_sweep(self):
        points = [Point(-20.0, -2.0, -13.0), Point(-10.0, 6.0, -3.2)]
        result, notes = driver_sweep.figures(points, 7.0)
        self.assertNotIn("driver_p1db_dbm", result)
        self.assertEqual(len(notes), 1)


class Configuration(unittest.TestCase):
    def test_record_runs_the_driver_configuration(self):
        config = tomllib.loads(driver_sweep.CONFIG.read_text())
        benches = {bench["name"]: bench for bench in config["bench"]}
        self.assertIn(driver_sweep.BENCH, benches)
        self.assertIn("benches.driver_sweep bench", benches[driver_sweep.BENCH]["command"])
        self.assertIn("driver", config["library"]["cells"])

    def test_drawn_cells_from_the_library_and_cell_entries(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "a.gds").write_text("")
            (root / "c.gds").write_text("")
            config = {"library": {"cells": ["a", "b", "c"], "layout": "{cell}.gds"},
                      "cell": [{"name": "c", "layout": ""}]}
            with mock.patch.object(driver_sweep, "ROOT", root):
                self.assertEqual(driver_sweep.drawn_cells(config), ["a"])


class Record(unittest.TestCase):
    FIGURES = {"s21_60g_db": 17.75, "driver_gain_db": 6.57, "driver_p1db_dbm": 4.05, "driver_p1db_pin_dbm": -1.52,
               "driver_drop_6dbm_db": 0.19, "driver_out_6dbm_dbm": -4.66}
    MISSED = "row driver_p1db, missed: 4.05 dBm (at least 6) at slow\n"

    def record(self, returncode, stdout, figures=FIGURES):
        (ROOT / "build").mkdir(exist_ok=True)
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            scratch = Path(folder)
            run = scratch / "run" / "spec" / driver_sweep.BENCH / driver_sweep.CORNER
            run.mkdir(parents=True)
            (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
            (run / driver_sweep.TABLE).write_text("pin_dbm\trfout_dbm\tinterstage_dbm\tdriver_gain_db\tdriver_drop_db\n"
                                                  "-10\t6\t-3.5\t6.5\t0.07\n")
            done = subprocess.CompletedProcess([], returncode, stdout, "")
            out = scratch / "record.md"
            with mock.patch.object(driver_sweep, "SCRATCH", scratch), \
                    mock.patch.object(driver_sweep.subprocess, "run", return_value=done), \
                    mock.patch.object(driver_sweep.records, "commit", return_value="0000000"), \
                    mock.patch("sys.stdout"):
                status = driver_sweep.main(["record", str(out)])
            return status, out.read_text()

    def test_missed_row_is_a_result(self):
        status, text = self.record(1, self.MISSED)
        self.assertEqual(status, 0)
        self.assertIn("The row driver_p1db of signoff/driver.toml is missed", text)
        self.assertNotIn("## Failures", text)

    def test_failed_run_is_recorded_as_such(self):
        status, text = self.record(1, "", {})
        self.assertEqual(status, 1)
        self.assertIn("## Failures", text)


if __name__ == "__main__":
    unittest.main()
