"""Readings of the thermal bench: device spread and the smoothness of the stage current."""

import tempfile
import unittest
from pathlib import Path

import numpy

from benches import thermal
from benches.sikpa_tb import BenchError

TEMPERATURES = numpy.arange(85.0, -20.1, -2.5)


class Figures(unittest.TestCase):
    def sweep(self, current):
        return TEMPERATURES, current

    def test_spread_of_one_high_device(self):
        devices = numpy.array([1.0, 1.0, 1.0, 1.3]) * 1e-3
        result = thermal.figures(devices, self.sweep(0.024 + 1e-6 * TEMPERATURES))
        self.assertAlmostEqual(result["device_mean_ma"], 1.075)
        self.assertAlmostEqual(result["device_spread_pct"], 100 * (1.3 / 1.075 - 1))
        self.assertAlmostEqual(result["device_low_pct"], 100 * (1 - 1 / 1.075))

    def test_spread_does_not_depend_on_order(self):
        low_first = thermal.figures(numpy.array([0.9, 1.2, 1.0]), self.sweep(0.024 + 0 * TEMPERATURES))
        high_first = thermal.figures(numpy.array([1.2, 1.0, 0.9]), self.sweep(0.024 + 0 * TEMPERATURES))
        self.assertAlmostEqual(low_first["device_spread_pct"], high_first["device_spread_pct"])
        self.assertAlmostEqual(low_first["device_spread_pct"], 100 * (1.2 / (3.1 / 3) - 1))

    def test_cold_and_hot_ends_follow_the_sweep_order(self):
        result = thermal.figures(numpy.ones(3), self.sweep(0.020 + 1e-5 * TEMPERATURES))
        self.assertAlmostEqual(result["stage_hot_ma"], 1e3 * (0.020 + 85e-5))
        self.assertAlmostEqual(result["stage_cold_ma"], 1e3 * (0.020 - 20e-5))

    def test_smooth_quadratic_has_no_kink(self):
        current = 0.024 + 2e-6 * TEMPERATURES + 3e-8 * TEMPERATURES ** 2
        self.assertLess(thermal.figures(numpy.ones(2), self.sweep(current))["temp_kink_pct"], 1e-9)

    def test_step_reads_as_a_kink(self):
        current = 0.024 + numpy.where(TEMPERATURES > 40, 0.0024, 0.0)
        self.assertGreater(thermal.figures(numpy.ones(2), self.sweep(current))["temp_kink_pct"], 3)

    def test_short_sweep_fails(self):
        with self.assertRaises(BenchError):
            thermal.figures(numpy.ones(2), (TEMPERATURES[:-3], 0.024 + 0 * TEMPERATURES[:-3]))

    def test_dead_device_fails(self):
        with self.assertRaises(BenchError):
            thermal.figures(numpy.array([1e-3, 0.0]), self.sweep(0.024 + 0 * TEMPERATURES))


class Sweep(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "sweep.dat"
        path.write_text(text)
        return path

    def test_reads_the_two_columns(self):
        temperature, current = thermal.read_sweep(self.write(" temp-sweep i(l.xdut.le3)\n 85 -0.024\n 82.5 -0.0239\n"))
        self.assertEqual(list(temperature), [85.0, 82.5])
        self.assertEqual(list(current), [-0.024, -0.0239])

    def test_wrong_header_fails(self):
        with self.assertRaises(BenchError):
            thermal.read_sweep(self.write(" time i(l.xdut.le3)\n 0 1\n"))

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            thermal.read_sweep(self.write(" temp-sweep i(l.xdut.le3)\n 85 -0.024\n 82.5 nan?\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            thermal.read_sweep(Path("/nonexistent/sweep.dat"))


class Devices(unittest.TestCase):
    def test_only_devices_on_the_middle_node(self):
        probes = [("xdut.xcore.x1", "v(xdut.xcore.mid2)", "v(xdut.xcore.ea)", "a"),
                  ("xdut.xcore.x2", "v(xdut.c4)", "v(xdut.xcore.mid2)", "b"),
                  ("xdut.xcore.x3", "v(xdut.xcore.mid2)", "v(xdut.xcore.eb)", "c")]
        self.assertEqual([probe[0] for probe in thermal.lower_devices(probes)], ["xdut.xcore.x1", "xdut.xcore.x3"])

    def test_one_device_is_not_a_stage(self):
        with self.assertRaises(BenchError):
            thermal.lower_devices([("xdut.x1", "v(xdut.xcore.mid2)", "v(0)", "a")])


if __name__ == "__main__":
    unittest.main()
