"""S-CPW ladder generator against hand-computed lines, simulated in ngspice."""

import cmath
import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "lines" / "scpw.py"
LIGHT = 299_792_458.0

# Tolerances of the simulated line against the hand values
ZC_TOL = 0.03
BETA_TOL = 0.03
ALPHA_TOL = 0.10

TABLE = """\
[[line]]
name = "tl_main"
z0 = 50
length_um = 400
eps_eff = 16
q60 = 20

[[line]]
name = "tl_share"
z0 = 50
length_um = 400
series_share = 0.2

[[line]]
name = "tl_low"
z0 = 35
length_um = 150
eps_eff = 9
q60 = 15
"""

LINES = {
    "tl_main": dict(z0=50, length=400e-6, eps=16, q=20, share=0.5),
    "tl_share": dict(z0=50, length=400e-6, eps=16, q=20, share=0.2),
    "tl_low": dict(z0=35, length=150e-6, eps=9, q=15, share=0.5),
}


def hand(line, frequency):
    """Zc, alpha and beta from the definition: Q at 60 GHz, series loss constant, shunt loss growing as f^2."""
    beta = 2 * math.pi * frequency * math.sqrt(line["eps"]) / LIGHT
    beta60 = 2 * math.pi * 60e9 * math.sqrt(line["eps"]) / LIGHT
    alpha60 = beta60 / (2 * line["q"])
    alpha = alpha60 * (line["share"] + (1 - line["share"]) * (frequency / 60e9) ** 2)
    return line["z0"], alpha, beta


def longest_section(eps):
    return LIGHT / math.sqrt(eps) / 110e9 / 20


def generate(folder, table):
    source, output = Path(folder) / "table.toml", Path(folder) / "lines.sp"
    source.write_text(table)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)], capture_output=True, text=True)
    return done, output


class Ladder(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="scpw_")
        done, cls.output = generate(cls.folder.name, TABLE)
        if done.returncode != 0:
            raise AssertionError(f"scpw.py failed: {done.stderr}")
        cls.netlist = cls.output.read_text()
        cls.abcd = cls.simulate()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def simulate(cls):
        # Port 2 open gives A and C, port 2 shorted through a 0 V source gives B and D.
        deck = ["* S-CPW ladder ABCD", f".include {cls.output}"]
        vectors = []
        for name in LINES:
            deck += [f"vo_{name} io_{name} 0 dc 0 ac 1", f"xo_{name} io_{name} oo_{name} 0 {name}",
                     f"vs_{name} is_{name} 0 dc 0 ac 1", f"xs_{name} is_{name} os_{name} 0 {name}",
                     f"vz_{name} os_{name} 0 dc 0"]
            vectors += [f"v(oo_{name})", f"i(vo_{name})", f"i(vs_{name})", f"i(vz_{name})"]
        deck += [".control", "set wr_singlescale", "set wr_vecnames", "ac lin 81 30g 110g",
                 f"wrdata abcd.dat {' '.join(vectors)}", ".endc", ".end"]
        Path(cls.folder.name, "abcd.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "abcd.sp"], cwd=cls.folder.name, capture_output=True, text=True, timeout=300)
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted", log):
            raise AssertionError(f"ngspice failed:\n{log[-2000:]}")

        rows = Path(cls.folder.name, "abcd.dat").read_text().split("\n")
        header = rows[0].split()
        data = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
        result = {}
        for row in data:
            frequency = round(row[0] / 1e9)
            columns = {}
            for index in range(1, len(header), 2):
                columns[header[index]] = complex(row[index], row[index + 1])
            for name in LINES:
                v2_open = columns[f"v(oo_{name})"]
                i1_open = -columns[f"i(vo_{name})"]
                i1_short = -columns[f"i(vs_{name})"]
                i2_short = columns[f"i(vz_{name})"]
                result[name, frequency] = (1 / v2_open, 1 / i2_short, i1_open / v2_open, i1_short / i2_short)
        return result

    def line_figures(self, name, frequency_ghz):
        # acosh gives the phase modulo 2 pi, so it is unwrapped from 30 GHz, where every test line is shorter than half a wavelength.
        phases, gamma_length = [], None
        for frequency in range(30, frequency_ghz + 1):
            a, b, c, d = self.abcd[name, frequency]
            self.assertAlmostEqual(abs(a * d - b * c), 1, delta=1e-6, msg="a passive line is reciprocal")
            gamma_length = cmath.acosh(a)
            phases.append(gamma_length.imag)
        beta_length = numpy.unwrap(phases)[-1]
        length = LINES[name]["length"]
        return cmath.sqrt(b / c), gamma_length.real / length, beta_length / length

    def compare(self, name, frequency_ghz, alpha_tolerance=ALPHA_TOL):
        zc, alpha, beta = self.line_figures(name, frequency_ghz)
        zc_hand, alpha_hand, beta_hand = hand(LINES[name], frequency_ghz * 1e9)
        where = f"{name} at {frequency_ghz} GHz"
        self.assertLess(abs(abs(zc) / zc_hand - 1), ZC_TOL, f"{where}: Zc {abs(zc):.2f} against {zc_hand}")
        self.assertLess(abs(beta / beta_hand - 1), BETA_TOL, f"{where}: beta {beta:.1f} against {beta_hand:.1f} rad/m")
        self.assertLess(abs(alpha / alpha_hand - 1), alpha_tolerance, f"{where}: alpha {alpha:.2f} against {alpha_hand:.2f} Np/m")
        return zc, alpha, beta

    def test_example_at_60ghz(self):
        zc, alpha, beta = self.compare("tl_main", 60)
        # the example line typed in: beta = 5030 rad/m, alpha = beta/40 = 125.7 Np/m
        self.assertAlmostEqual(beta, 5030.0, delta=0.03 * 5030.0)
        self.assertAlmostEqual(alpha, 125.7, delta=0.10 * 125.7)
        self.assertAlmostEqual(beta / (2 * alpha), 20, delta=2)

    def test_loss_split_over_frequency(self):
        for frequency in (30, 60, 110):
            self.compare("tl_main", frequency)
            self.compare("tl_share", frequency)

    def test_other_impedance_and_permittivity(self):
        for frequency in (30, 60, 110):
            self.compare("tl_low", frequency)

    def test_section_count(self):
        for name, line in LINES.items():
            body = re.search(rf"(?ms)^\.subckt {name} a b g$(.*?)^\.ends", self.netlist)[1]
            count = len(re.findall(r"(?m)^c\d+ ", body))
            longest = longest_section(line["eps"])
            self.assertEqual(count, math.ceil(line["length"] / longest), name)
            self.assertLessEqual(line["length"] / count, longest * (1 + 1e-9), name)
            self.assertGreater(line["length"] / (count - 1), longest, f"{name} has more sections than needed")
        self.assertEqual(len(re.findall(r"(?m)^c\d+ ", self.netlist.split(".subckt tl_main")[1].split(".ends")[0])), 12)

    def test_length_on_a_whole_number_of_sections(self):
        length_um = 3 * longest_section(16) * 1e6
        with tempfile.TemporaryDirectory(prefix="scpw_") as folder:
            done, output = generate(folder, f'[[line]]\nname = "tl_edge"\nz0 = 50\nlength_um = {length_um!r}\n')
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(len(re.findall(r"(?m)^c\d+ ", output.read_text())), 3)

    def test_header(self):
        head = "\n".join(self.netlist.split("\n")[:2]).lower()
        for word in ("generated", "lines/scpw.py", "table.toml"):
            self.assertIn(word, head)


class BadTable(unittest.TestCase):
    GOOD = '[[line]]\nname = "tl_a"\nz0 = 50\nlength_um = 100\n'

    def refused(self, table, words, path=None):
        with tempfile.TemporaryDirectory(prefix="scpw_") as folder:
            if path is None:
                done, output = generate(folder, table)
            else:
                output = Path(folder) / "lines.sp"
                done = subprocess.run([sys.executable, str(SCRIPT), path, "-o", str(output)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 1, done.stderr)
            self.assertFalse(output.exists(), "nothing is written from a bad table")
            for word in words:
                self.assertIn(word, done.stderr)
            self.assertNotIn("Traceback", done.stderr)

    def test_good_table_is_taken(self):
        with tempfile.TemporaryDirectory(prefix="scpw_") as folder:
            done, output = generate(folder, self.GOOD)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn(".subckt tl_a a b g", output.read_text())

    def test_unknown_key(self):
        self.refused(self.GOOD + "width_um = 5\n", ["unknown key", "width_um"])

    def test_unknown_top_level_key(self):
        self.refused("z0 = 50\n" + self.GOOD, ["unknown key", "z0"])

    def test_missing_z0(self):
        self.refused('[[line]]\nname = "tl_a"\nlength_um = 100\n', ["z0", "missing"])

    def test_missing_length(self):
        self.refused('[[line]]\nname = "tl_a"\nz0 = 50\n', ["length_um", "missing"])

    def test_negative_and_zero(self):
        self.refused(self.GOOD.replace("z0 = 50", "z0 = -50"), ["z0", "positive"])
        self.refused(self.GOOD.replace("length_um = 100", "length_um = 0"), ["length_um", "positive"])
        self.refused(self.GOOD + "q60 = 0\n", ["q60", "positive"])
        self.refused(self.GOOD + "series_share = 1.5\n", ["series_share"])

    def test_not_a_number(self):
        self.refused(self.GOOD.replace("z0 = 50", 'z0 = "50"'), ["z0", "number"])
        self.refused(self.GOOD + "eps_eff = true\n", ["eps_eff", "number"])

    def test_duplicate_name(self):
        self.refused(self.GOOD + self.GOOD.replace("tl_a", "TL_A"), ["TL_A", "used"])

    def test_unreadable_file(self):
        self.refused(None, ["cannot read"], path="/nonexistent/lines.toml")

    def test_garbled_file(self):
        self.refused("[[line]\nname = tl_a\n", ["not valid TOML"])

    def test_empty_table(self):
        self.refused("# nothing\n", ["no [[line]]"])


if __name__ == "__main__":
    unittest.main()
