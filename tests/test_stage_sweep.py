"""Readings of the output stage's drive sweep."""

import math
import unittest

from benches import stage_sweep
from benches.sikpa_tb import BenchError
from benches.stage_sweep import Point


def gain_points(gains_db, collector_dbm, supplies=None):
    """Points whose gain against the first drive is gains_db, at the given collector powers."""
    drives = [0.001 * 10 ** ((power - gain - collector_dbm[0]) / 20) for power, gain in zip(collector_dbm, gains_db)]
    supplies = supplies or [20.0] * len(drives)
    return [Point(drive, power, supply) for drive, power, supply in zip(drives, collector_dbm, supplies)]


class Figures(unittest.TestCase):
    def test_gain_change_and_supply_between_runs(self):
        points = gain_points([0.0, -0.2, -0.6, -1.4], [-5.0, 5.0, 9.4, 11.0], [20.0, 20.5, 21.5, 23.0])
        result = stage_sweep.figures(points, collector_dbm=7.2)
        self.assertAlmostEqual(result["gain_change_db"], -0.2 + (2.2 / 4.4) * -0.4)
        self.assertAlmostEqual(result["supply_ma"], 21.0)
        self.assertAlmostEqual(result["p1db_dbm"], 9.4 + 0.5 * 1.6)

    def test_expansion_reads_positive(self):
        points = gain_points([0.0, 0.3, 0.5], [-5.0, 5.0, 9.0])
        result = stage_sweep.figures(points, collector_dbm=7.0)
        self.assertAlmostEqual(result["gain_change_db"], 0.4)
        self.assertNotIn("p1db_dbm", result)

    def test_target_outside_the_sweep_is_left_out(self):
        points = gain_points([0.0, -0.1], [-5.0, 3.0])
        self.assertEqual(stage_sweep.figures(points, collector_dbm=7.2), {})

    def test_drives_out_of_order_fail(self):
        points = gain_points([0.0, -0.1, -0.3], [-5.0, 3.0, 8.0])
        with self.assertRaises(BenchError):
            stage_sweep.figures([points[1], points[0], points[2]])

    def test_one_drive_fails(self):
        with self.assertRaises(BenchError):
            stage_sweep.figures(gain_points([0.0], [-5.0]))

    def test_reference_is_the_first_drive(self):
        points = gain_points([0.0, -1.0, -2.0], [0.0, 9.0, 14.0])
        self.assertAlmostEqual(points[1].collector_dbm - 20 * math.log10(points[1].drive_a / points[0].drive_a), -1.0)
        self.assertAlmostEqual(stage_sweep.figures(points, collector_dbm=9.0)["gain_change_db"], -1.0)


if __name__ == "__main__":
    unittest.main()
