"""sparam_post.py on written S-parameter files and on the example deck run through ngspice."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ["-m", "benches.sparam_post"]
EXAMPLE = ROOT / "tests" / "cases" / "sparam_pad.sp"
NAMES = ("s21_60g_db", "s11_max_57_64g_db", "mu_min_1_110g", "s22_max_57_64g_db", "s21_tilt_57_64g_db")
GHZ = 1e9


def sweep(start=1, stop=110, points=219):
    return numpy.linspace(start * GHZ, stop * GHZ, points)


def write_dat(folder, frequency, s11, s21, s12, s22):
    """A file in the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    columns = [numpy.broadcast_to(numpy.asarray(value, dtype=complex), frequency.shape) for value in (s11, s21, s12, s22)]
    lines = [" frequency       s11             s11             s21             s21             s12             s12             s22             s22"]
    for row in range(len(frequency)):
        words = [f"{frequency[row]:.8e}"]
        for column in columns:
            words += [f"{column[row].real:.8e}", f"{column[row].imag:.8e}"]
        lines.append(" " + " ".join(words) + " ")
    Path(folder, "sparam.dat").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, *SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)


def mu_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="sparam_")

    def tearDown(self):
        self.folder.cleanup()

    def figures(self, frequency, s11, s21, s12, s22):
        write_dat(self.folder.name, frequency, s11, s21, s12, s22)
        done = run(self.folder.name)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        self.assertEqual(len(lines), len(NAMES), done.stdout)
        found = {}
        for line in lines:
            name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
            found[name] = float(value)
        self.assertEqual(tuple(found), NAMES)
        return found

    def test_ten_db_pad(self):
        # S11 = S22 = 0.1, S21 = S12 = 10^(-10/20) = 0.31623. Delta = 0.01 - 0.1 = -0.09,
        # |S22 - Delta S11*| = 0.109, |S12 S21| = 0.1, so mu = 0.99 / 0.209 = 4.73684.
        frequency = sweep()
        through = 10 ** (-0.5)
        found = self.figures(frequency, 0.1, through, through, 0.1)
        self.assertAlmostEqual(found["s21_60g_db"], -10.0, delta=1e-3)
        self.assertAlmostEqual(found["s11_max_57_64g_db"], -20.0, delta=1e-3)
        self.assertAlmostEqual(found["mu_min_1_110g"], 4.73684, delta=1e-4)
        self.assertAlmostEqual(found["s22_max_57_64g_db"], -20.0, delta=1e-3)
        self.assertAlmostEqual(found["s21_tilt_57_64g_db"], 0.0, delta=1e-6)

    def test_ports_not_swapped(self):
        # S21 = 0.5 and S12 = 0.05, S11 = 0.2 and S22 = 0.4. Delta = 0.08 - 0.025 = 0.055,
        # mu = (1 - 0.04) / (|0.4 - 0.011| + 0.025) = 0.96 / 0.414 = 2.31884, and 4.1379 with the ports swapped.
        frequency = sweep()
        found = self.figures(frequency, 0.2, 0.5, 0.05, 0.4)
        self.assertAlmostEqual(found["s21_60g_db"], 20 * math.log10(0.5), delta=1e-3)
        self.assertAlmostEqual(found["s11_max_57_64g_db"], 20 * math.log10(0.2), delta=1e-3)
        self.assertAlmostEqual(found["mu_min_1_110g"], 2.31884, delta=1e-4)
        self.assertAlmostEqual(found["s22_max_57_64g_db"], 20 * math.log10(0.4), delta=1e-3)

    def test_worst_s11_first_in_band(self):
        # |S11| falls with frequency, so the band's worst is at 57 GHz and every lower point is worse still.
        for points in (219, 201):  # 57 GHz on the grid, then between two points
            frequency = sweep(points=points)
            s11 = numpy.clip(0.3 - 0.02 * (frequency / GHZ - 57), 0.02, 0.6)
            found = self.figures(frequency, s11, 0.3, 0.3, 0.1)
            self.assertAlmostEqual(found["s11_max_57_64g_db"], 20 * math.log10(0.3), delta=1e-3, msg=f"{points} points")

    def test_worst_s11_last_in_band(self):
        for points in (219, 201):
            frequency = sweep(points=points)
            s11 = numpy.clip(0.1 + 0.02 * (frequency / GHZ - 57), 0.02, 0.6)
            found = self.figures(frequency, s11, 0.3, 0.3, 0.1)
            self.assertAlmostEqual(found["s11_max_57_64g_db"], 20 * math.log10(0.24), delta=1e-3, msg=f"{points} points")

    def test_worst_s22_first_in_band(self):
        # |S22| falls with frequency and S11 rises, so a swapped port or a point outside the band shows.
        for points in (219, 201):
            frequency = sweep(points=points)
            offset = frequency / GHZ - 57
            s22 = numpy.clip(0.5 - 0.04 * offset, 0.02, 0.9)
            s11 = numpy.clip(0.05 + 0.01 * offset, 0.02, 0.9)
            found = self.figures(frequency, s11, 0.3, 0.3, s22)
            self.assertAlmostEqual(found["s22_max_57_64g_db"], 20 * math.log10(0.5), delta=1e-3, msg=f"{points} points")

    def test_worst_s22_last_in_band(self):
        for points in (219, 201):
            frequency = sweep(points=points)
            offset = frequency / GHZ - 57
            s22 = numpy.clip(0.1 + 0.04 * offset, 0.02, 0.9)
            found = self.figures(frequency, 0.1, 0.3, 0.3, s22)
            self.assertAlmostEqual(found["s22_max_57_64g_db"], 20 * math.log10(0.38), delta=1e-3, msg=f"{points} points")

    def test_tilt_falling_and_rising(self):
        # |S21| linear in frequency, 10 at one band edge and 6.5 at the other, so the tilt is
        # 20 log10(10 / 6.5) = 3.742 dB either way; the slope runs on outside the band and must not count.
        expected = 20 * math.log10(10 / 6.5)
        for points in (219, 201):
            frequency = sweep(points=points)
            offset = frequency / GHZ - 57
            for s21 in (10 - 0.5 * offset, 6.5 + 0.5 * offset):
                found = self.figures(frequency, 0.1, s21, 0.01, 0.1)
                self.assertAlmostEqual(found["s21_tilt_57_64g_db"], expected, delta=1e-3, msg=f"{points} points")

    def test_tilt_of_a_peak(self):
        # S21 peaks at 60 GHz inside the band: 20 dB there, 14 dB at 64 GHz and 17 dB at 57 GHz
        frequency = sweep()
        offset = frequency / GHZ - 60
        s21_db = numpy.where(offset < 0, 20 + offset, 20 - 1.5 * offset)
        found = self.figures(frequency, 0.1, 10 ** (s21_db / 20), 0.001, 0.1)
        self.assertAlmostEqual(found["s21_tilt_57_64g_db"], 6.0, delta=1e-3)
        self.assertAlmostEqual(found["s21_60g_db"], 20.0, delta=1e-3)

    def test_mu_least_at_top_edge(self):
        # S21 grows with frequency past 110 GHz, so mu falls, and points beyond the band must not count.
        frequency = sweep(0.5, 120, 240)
        s21 = 0.5 + 0.02 * frequency / GHZ
        found = self.figures(frequency, 0.1, s21, 0.05, 0.1)
        expected = mu_by_hand(0.1 + 0j, 0.05 + 0j, 0.5 + 0.02 * 110 + 0j, 0.1 + 0j)
        self.assertAlmostEqual(found["mu_min_1_110g"], expected, delta=1e-4)
        self.assertAlmostEqual(found["s21_60g_db"], 20 * math.log10(0.5 + 0.02 * 60), delta=1e-3)

    def test_mu_least_at_bottom_edge(self):
        frequency = sweep(0.5, 120, 240)
        s21 = 3.0 - 0.02 * frequency / GHZ
        found = self.figures(frequency, 0.1, s21, 0.05, 0.1)
        expected = mu_by_hand(0.1 + 0j, 0.05 + 0j, 3.0 - 0.02 * 1 + 0j, 0.1 + 0j)
        self.assertAlmostEqual(found["mu_min_1_110g"], expected, delta=1e-4)

    def test_60ghz_between_points(self):
        # 0.5 GHz steps offset by 0.25 GHz, and S21 linear in frequency, so the interpolation is exact
        frequency = numpy.arange(0.75, 110.5, 0.5) * GHZ
        self.assertFalse(numpy.any(numpy.isclose(frequency, 60 * GHZ)))
        found = self.figures(frequency, 0.1, 0.5 + 0.01 * frequency / GHZ, 0.05, 0.1)
        self.assertAlmostEqual(found["s21_60g_db"], 20 * math.log10(1.1), delta=1e-3)


class Refused(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="sparam_")
        self.path = Path(self.folder.name, "sparam.dat")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, words):
        done = run(self.folder.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("=", done.stdout, "no figure is printed from a bad file")
        self.assertNotIn("Traceback", done.stderr)
        for word in words:
            self.assertIn(word, done.stderr)

    def test_missing_file(self):
        self.refused(["cannot read", "sparam.dat"])

    def test_garbled_file(self):
        write_dat(self.folder.name, sweep(), 0.1, 0.3, 0.3, 0.1)
        lines = self.path.read_text().split("\n")
        lines[40] = lines[40][:30] + " garbage"
        self.path.write_text("\n".join(lines))
        self.refused(["line 41"])

    def test_binary_junk(self):
        self.path.write_bytes(bytes(range(256)) * 4)
        self.refused(["sparam.dat"])

    def test_no_header(self):
        write_dat(self.folder.name, sweep(), 0.1, 0.3, 0.3, 0.1)
        self.path.write_text("\n".join(self.path.read_text().split("\n")[1:]))
        self.refused(["wr_vecnames"])

    def test_missing_vector(self):
        write_dat(self.folder.name, sweep(), 0.1, 0.3, 0.3, 0.1)
        lines = self.path.read_text().split("\n")
        self.path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines if line.strip()) + "\n")
        self.refused(["s22"])

    def test_not_finite(self):
        frequency = sweep()
        s21 = numpy.full(frequency.shape, 0.3, dtype=complex)
        s21[100] = complex("nan")
        write_dat(self.folder.name, frequency, 0.1, s21, 0.3, 0.1)
        self.refused(["not finite"])

    def test_short_sweep(self):
        write_dat(self.folder.name, sweep(1, 100, 199), 0.1, 0.3, 0.3, 0.1)
        self.refused(["110"])
        write_dat(self.folder.name, sweep(2, 110, 217), 0.1, 0.3, 0.3, 0.1)
        self.refused(["must cover"])

    def test_coarse_sweep(self):
        write_dat(self.folder.name, sweep(1, 110, 56), 0.1, 0.3, 0.3, 0.1)
        self.refused(["step"])

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, *SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR", done.stderr)


class ExampleDeck(unittest.TestCase):
    def test_pad_through_ngspice(self):
        with tempfile.TemporaryDirectory(prefix="sparam_") as folder:
            shutil.copy(EXAMPLE, folder)
            done = subprocess.run(["ngspice", "-b", EXAMPLE.name], cwd=folder, capture_output=True, text=True, timeout=300)
            log = done.stdout + done.stderr
            self.assertEqual(done.returncode, 0, log[-2000:])
            self.assertNotRegex(log, r"(?im)^\s*error|simulation interrupted")
            post = run(folder)
            self.assertEqual(post.returncode, 0, post.stderr)
            found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout)}

        # the same pad from its ABCD matrix
        frequency = sweep()
        omega = 2 * math.pi * frequency
        z0 = 50.0

        def series(z):
            return numpy.array([[1, z], [0, 1]], dtype=complex)

        def shunt(y):
            return numpy.array([[1, 0], [y, 1]], dtype=complex)

        s = []
        for w in omega:
            a, b, c, d = (series(26) @ shunt(1 / 35) @ series(26) @ shunt(1j * w * 10e-15)).ravel()
            total = a + b / z0 + c * z0 + d
            s.append(((a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total, (-a + b / z0 - c * z0 + d) / total))
        s11, s12, s21, s22 = (numpy.array(column) for column in zip(*s))
        band = (frequency >= 57 * GHZ * (1 - 1e-9)) & (frequency <= 64 * GHZ * (1 + 1e-9))
        at_60 = numpy.argmin(abs(frequency - 60 * GHZ))
        expected = {
            "s21_60g_db": 20 * math.log10(abs(s21[at_60])),
            "s11_max_57_64g_db": 20 * math.log10(max(abs(s11[band]))),
            "mu_min_1_110g": min(mu_by_hand(*values) for values in zip(s11, s12, s21, s22)),
            "s22_max_57_64g_db": 20 * math.log10(max(abs(s22[band]))),
            "s21_tilt_57_64g_db": 20 * math.log10(max(abs(s21[band])) / min(abs(s21[band]))),
        }
        self.assertEqual(set(found), set(NAMES))
        self.assertAlmostEqual(found["s21_60g_db"], expected["s21_60g_db"], delta=1e-3)
        self.assertAlmostEqual(found["s11_max_57_64g_db"], expected["s11_max_57_64g_db"], delta=1e-3)
        self.assertAlmostEqual(found["mu_min_1_110g"], expected["mu_min_1_110g"], delta=1e-4)
        self.assertAlmostEqual(found["s22_max_57_64g_db"], expected["s22_max_57_64g_db"], delta=1e-3)
        self.assertAlmostEqual(found["s21_tilt_57_64g_db"], expected["s21_tilt_57_64g_db"], delta=1e-3)
        self.assertAlmostEqual(found["s21_60g_db"], -10.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
