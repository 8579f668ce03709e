"""touchstone.py on made-up sparam run folders."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy
import skrf

ROOT = Path(__file__).resolve().parent.parent
from test_sparam_post import sweep, write_dat


def two_port(frequency):
    """A lossy, mismatched two-port with distinct entries, so swapped ports or parts show."""
    ghz = frequency / 1e9
    s11 = 0.2 * numpy.exp(-1j * 0.03 * ghz)
    s21 = (3 + 0.02 * ghz) * numpy.exp(-1j * 0.11 * ghz)
    s12 = 0.01 * numpy.exp(1j * 0.05 * ghz)
    s22 = -0.3 + 0.1j
    return s11, s21, s12, s22


class Convert(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="touchstone_")
        self.runs = Path(self.folder.name, "runs")
        self.output = Path(self.folder.name, "out")
        self.frequency = sweep()
        self.s = two_port(self.frequency)
        (self.runs / "netlists").mkdir(parents=True)
        for name in ("output_stage.spice", "driver.schematic.spice", "sg13g2_buf_1.schematic.spice"):
            (self.runs / "netlists" / name).write_text("")

    def tearDown(self):
        self.folder.cleanup()

    def corner(self, name, s21_db=None):
        folder = self.runs / "spec" / "sparam" / name
        folder.mkdir(parents=True)
        write_dat(folder, self.frequency, *self.s)
        if s21_db is None:
            s21_db = 20 * math.log10(abs(3 + 0.02 * 60))
        (folder / "post.log").write_text(f"s21_60g_db = {s21_db:.6g}\ns11_max_57_64g_db = -14\nmu_min_1_110g = 1.2\n")
        return folder

    def run_script(self, *corners):
        command = [sys.executable, "-m", "benches.touchstone", str(self.runs), *corners, "-o", str(self.output), "--config", "signoff/sikpa.toml"]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    def test_known_two_port(self):
        self.corner("tt")
        self.corner("fast")
        done = self.run_script("tt", "fast")
        self.assertEqual(done.returncode, 0, done.stderr)
        for name in ("tt", "fast"):
            path = self.output / f"sikpa_{name}.s2p"
            text = path.read_text()
            self.assertIn("# GHz S RI R 50", text)
            self.assertIn(f"run: {self.runs / 'spec' / 'sparam' / name}", text)
            self.assertIn("view: extracted output_stage, schematic driver", text)
            self.assertIn("config: signoff/sikpa.toml", text)
            network = skrf.Network(str(path))
            numpy.testing.assert_allclose(network.f, self.frequency, rtol=1e-9)
            numpy.testing.assert_allclose(network.z0, 50)
            for (row, column), expected in zip(((0, 0), (1, 0), (0, 1), (1, 1)), self.s):
                numpy.testing.assert_allclose(network.s[:, row, column], numpy.broadcast_to(expected, self.frequency.shape),
                                              rtol=1e-8, atol=1e-12, err_msg=f"S{row + 1}{column + 1}")

    def test_missing_data(self):
        folder = self.corner("tt")
        (folder / "sparam.dat").unlink()
        done = self.run_script("tt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)
        self.assertFalse((self.output / "sikpa_tt.s2p").exists())

    def test_missing_corner(self):
        self.corner("tt")
        done = self.run_script("tt", "slow")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("slow", done.stderr)

    def test_garbled_data(self):
        folder = self.corner("tt")
        lines = (folder / "sparam.dat").read_text().split("\n")
        lines[50] = lines[50][:40] + " x"
        (folder / "sparam.dat").write_text("\n".join(lines))
        done = self.run_script("tt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("line 51", done.stderr)
        self.assertNotIn("Traceback", done.stderr)

    def test_figure_disagrees(self):
        self.corner("tt", s21_db=12.0)
        done = self.run_script("tt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("the bench printed 12 dB", done.stderr)

    def test_no_printed_figure(self):
        folder = self.corner("tt")
        (folder / "post.log").write_text("error: something\n")
        done = self.run_script("tt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("s21_60g_db", done.stderr)


if __name__ == "__main__":
    unittest.main()
