"""Readings of the driver sweep and the configuration that it runs from."""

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


if __name__ == "__main__":
    unittest.main()
