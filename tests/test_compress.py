"""Drive searches of compress.py on Python stand-ins, and the command once through ngspice."""

import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
import unittest
from pathlib import Path

import numpy
from scipy import integrate, optimize

ROOT = Path(__file__).resolve().parent.parent
from benches import compress

TEMPLATE = ROOT / "tests" / "cases" / "compress_limiter.sp"
CELLS = ROOT / "tests" / "cases" / "compress_limiter_cells.sp"
HEADER = "* test corner\n.temp 27\n.param vdd=2.0\n.param vddl=1.2\n.option reltol=1e-4\n"
NAMES = ("gain_drop_6dbm_db", "pae_6dbm_pct", "op1db_dbm")
MOST_RUNS = len(compress.FIRST_STEPS_DB) + 4 * compress.ROUNDS


class Tanh:
    """Memoryless amplifier vout = vsat tanh(gain vin / vsat), matched input, so vin is half the EMF."""

    def __init__(self, gain, vsat, pdc_w=0.05):
        self.gain, self.vsat, self.pdc_w = gain, vsat, pdc_w
        self.calls = 0

    def output(self, vin):
        return self.vsat * numpy.tanh(self.gain * vin / self.vsat)

    def measure(self, pin_dbm):
        self.calls += 1
        amp = compress.amplitude(pin_dbm)
        theta = 2 * math.pi * numpy.arange(4096) / 4096
        fundamental = 2 * abs(numpy.fft.rfft(self.output(amp / 2 * numpy.sin(theta)))[1]) / 4096
        return compress.Drive(amp, pin_dbm, 10 * math.log10(fundamental ** 2 / 100 / 1e-3), self.pdc_w)

    def measure_all(self, drives):
        return [self.measure(drive) for drive in drives]

    # reference answers by quadrature of the describing function
    def fundamental(self, vin):
        return 2 / math.pi * integrate.quad(lambda theta: self.output(vin * math.sin(theta)) * math.sin(theta), 0, math.pi,
                                            epsabs=1e-13, epsrel=1e-12)[0]

    def p1db_dbm(self):
        vin = optimize.brentq(lambda v: self.fundamental(v) / (self.gain * v) - 10 ** (-1 / 20), 1e-3, 10 * self.vsat / self.gain)
        return 10 * math.log10(self.fundamental(vin) ** 2 / 100 / 1e-3)

    def at_6dbm(self):
        """(gain drop in dB, PAE in %) at exactly 6 dBm out."""
        wanted = math.sqrt(2 * 50 * 10 ** 0.6 * 1e-3)
        vin = optimize.brentq(lambda v: self.fundamental(v) - wanted, 1e-4, 10 * self.vsat / self.gain)
        pin_w = (2 * vin) ** 2 / (8 * 50)
        gain_db = 10 * math.log10(10 ** 0.6 * 1e-3 / pin_w)
        return 20 * math.log10(self.gain) - gain_db, 100 * (10 ** 0.6 * 1e-3 - pin_w) / self.pdc_w


class Search(unittest.TestCase):
    def test_known_p1db(self):
        for gain, vsat in ((4, 1.35), (10, 1.0), (3, 2.0)):
            amplifier = Tanh(gain, vsat)
            figures, points = compress.compression(amplifier.measure_all, 20 * math.log10(gain))
            expected = amplifier.p1db_dbm()
            self.assertAlmostEqual(figures["op1db_dbm"], expected, delta=0.01, msg=f"gain {gain}, vsat {vsat}")
            self.assertLessEqual(len(points), MOST_RUNS)

    def test_6dbm_point_and_pae(self):
        amplifier = Tanh(4, 1.35, pdc_w=0.05)
        figures, _ = compress.compression(amplifier.measure_all, 20 * math.log10(4))
        drop, pae = amplifier.at_6dbm()
        self.assertGreater(drop, 0.3, "the reference point must sit in compression for this test to bite")
        # read at exactly 6 dBm between the runs either side
        self.assertAlmostEqual(figures["gain_drop_6dbm_db"], drop, delta=0.002)
        self.assertAlmostEqual(figures["pae_6dbm_pct"], pae, delta=0.01)

    def test_small_signal_gain_taken_from_s21(self):
        # The same amplifier judged against an S21 1 dB higher shows a drop 1 dB larger.
        amplifier = Tanh(4, 1.35)
        plain, _ = compress.compression(amplifier.measure_all, 20 * math.log10(4))
        shifted, _ = compress.compression(Tanh(4, 1.35).measure_all, 20 * math.log10(4) + 0.5)
        self.assertAlmostEqual(shifted["gain_drop_6dbm_db"] - plain["gain_drop_6dbm_db"], 0.5, delta=0.05)

    def test_gain_never_drops_1db(self):
        # Saturating far above the allowed drive: at +10 dBm in, tanh has not compressed 1 dB.
        amplifier = Tanh(4, 20.0)
        with self.assertRaisesRegex(compress.SearchError, "1 dB below S21 is not reached at the largest allowed drive"):
            compress.compression(amplifier.measure_all, 20 * math.log10(4))
        self.assertLessEqual(amplifier.calls, MOST_RUNS)

    def test_output_never_reaches_6dbm(self):
        amplifier = Tanh(4, 0.3)
        with self.assertRaisesRegex(compress.SearchError, "6 dBm output is not reached"):
            compress.compression(amplifier.measure_all, 20 * math.log10(4))
        self.assertLessEqual(amplifier.calls, MOST_RUNS)

    def test_failed_simulation(self):
        amplifier = Tanh(4, 1.35)

        def measure_all(drives):
            if amplifier.calls >= 4:
                raise compress.SimulationError("compress_tran5: ngspice reported 'Timestep too small'")
            return amplifier.measure_all(drives)

        with self.assertRaises(compress.SimulationError):
            compress.compression(measure_all, 20 * math.log10(4))

    def test_search_bounded_by_count(self):
        # An output that jumps with the drive never settles within 0.05 dB.
        calls = []

        def measure_all(drives):
            points = []
            for drive in drives:
                calls.append(drive)
                points.append(compress.Drive(1.0, drive, 6.0 + (0.5 if len(calls) % 2 else -0.5), 0.05))
            return points

        with self.assertRaises(compress.SearchError):
            compress.compression(measure_all, 10.0)
        self.assertLessEqual(len(calls), MOST_RUNS)

    def test_two_rounds_on_stand_ins(self):
        # The first round brackets both goals and the second meets them, four drives a round at most.
        for gain, vsat in ((4, 1.35), (10, 1.0), (3, 2.0), (9, 1.2)):
            rounds = []
            amplifier = Tanh(gain, vsat)

            def measure_all(drives):
                rounds.append(len(drives))
                return amplifier.measure_all(drives)

            compress.compression(measure_all, 20 * math.log10(gain))
            self.assertLessEqual(len(rounds), 2, f"gain {gain}, vsat {vsat}: {rounds}")
            self.assertLessEqual(max(rounds), compress.MOST_JOBS)
            # Where the first round brackets both goals, the second runs one drive for each.
            if vsat != 2.0:
                self.assertLessEqual(sum(rounds[1:]), 2, f"gain {gain}, vsat {vsat}: {rounds}")

    def test_estimate_alone_first(self):
        # A straight error through zero at 1 dBm: one drive, right there
        self.assertEqual(compress.next_drives([(0.0, -1.0), (2.0, 1.0)], (-0.05, 0.05), 10.0), [1.0])
        self.assertEqual(compress.next_drives([(2.0, 1.0), (0.0, -1.0)], (-0.05, 0.05), 10.0), [1.0])

    def test_pair_straddles_the_estimate(self):
        band = (-0.05, 0.05)
        # Half the band's width apart, either side of 1 dBm at 1 dB per dB
        drives = compress.next_drives([(0.0, -1.0), (2.0, 1.0)], band, 10.0, pair=True)
        self.assertEqual(len(drives), 2)
        self.assertAlmostEqual(drives[0], 0.975, places=9)
        self.assertAlmostEqual(drives[1], 1.025, places=9)
        # Twice the slope halves the spread.
        steep = compress.next_drives([(0.0, -2.0), (2.0, 2.0)], band, 10.0, pair=True)
        self.assertAlmostEqual(steep[1] - steep[0], 0.025, places=9)

    def test_estimate_follows_the_curve(self):
        # error = x^2 - 2 through three runs, and x^3 - 2 through four: the roots exactly. False position gives 4/3.
        square = [(1.0, -1.0), (2.0, 2.0), (3.0, 7.0)]
        self.assertAlmostEqual(compress.next_drives(square, (-0.05, 0.05), 10.0)[0], math.sqrt(2), places=9)
        cube = [(0.5, -1.875), (1.0, -1.0), (2.0, 6.0), (3.0, 25.0)]
        self.assertAlmostEqual(compress.next_drives(cube, (-0.05, 0.05), 10.0)[0], 2 ** (1 / 3), places=9)
        self.assertAlmostEqual(compress.next_drives(square[:2], (-0.05, 0.05), 10.0)[0], 4 / 3, places=9)
        # A run far outside the bracket is left out in favour of the four nearest.
        self.assertAlmostEqual(compress.next_drives([(-9.0, -50.0), *cube], (-0.05, 0.05), 10.0)[0], 2 ** (1 / 3), places=9)

    def test_extrapolates_from_one_side(self):
        # Both runs below the goal, 0.5 dB per dB: the pair stands around 3 dBm, a band's half-width apart in error.
        drives = compress.next_drives([(0.0, -2.0), (1.0, -1.0)], (-0.05, 0.05), 10.0)
        self.assertAlmostEqual(sum(drives) / 2, 2.0, places=9)
        drives = compress.next_drives([(0.0, -1.0), (2.0, -0.5)], (-0.05, 0.05), 10.0)
        self.assertAlmostEqual(sum(drives) / 2, 4.0, places=9)
        self.assertAlmostEqual(drives[1] - drives[0], 0.4, places=9)
        # Nothing is left to try above the largest allowed drive.
        self.assertIsNone(compress.next_drives([(9.0, -2.0), (10.0, -1.0)], (-0.05, 0.05), 10.0))

    def test_not_monotonic(self):
        with self.assertRaisesRegex(compress.SearchError, "not monotonic"):
            compress.next_drives([(0.0, 1.0), (1.0, -1.0)], (-0.05, 0.05), 10.0)

    def test_reading_between_the_runs_either_side(self):
        goal = compress.Goal("6 dBm", lambda p: p.pout_dbm - 6.0, (-compress.TOLERANCE_DB, compress.TOLERANCE_DB))
        low, high = compress.Drive(1.0, -10.0, 5.97, 0.05), compress.Drive(1.0, -9.9, 6.03, 0.06)
        far = compress.Drive(1.0, -12.0, 4.0, 0.04)
        for points in ([low, high, far], [far, high, low]):
            self.assertAlmostEqual(compress.at_goal(points, goal, lambda p: p.pdc_w), 0.055, places=9)
        # With no run above the goal, the nearest hit stands alone.
        near, short = compress.Drive(1.0, -10.0, 5.99, 0.05), compress.Drive(1.0, -10.1, 5.96, 0.07)
        for points in ([near, short, far], [far, short, near]):
            self.assertEqual(compress.at_goal(points, goal, lambda p: p.pdc_w), 0.05)

    def test_first_round_brackets_the_6dbm_drive(self):
        self.assertEqual(compress.first_drives(20.0, 10.0), [-14.0, -12.8, -11.4, -10.0])
        # clipped at the largest allowed drive, without repeats
        self.assertEqual(compress.first_drives(-2.0, 9.0), [8.0, 9.0])

    def test_amplitude(self):
        # 10 dBm available behind 50 ohm is 10 mW = amp^2 / 400, so amp = 2 V
        self.assertAlmostEqual(compress.amplitude(10.0), 2.0, places=9)


class Rounds(unittest.TestCase):
    """Bench.measure_all with the ngspice run replaced by a stand-in that finishes in a chosen order."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="compress_rounds_")
        self.lock = threading.Lock()
        self.running = self.most_running = 0

    def tearDown(self):
        self.folder.cleanup()

    def bench(self, jobs, delay):
        bench = compress.Bench(TEMPLATE, "header.spice", CELLS, self.folder.name, "tt", jobs)
        amplifier = Tanh(4, 1.35)

        def transient(number, pin_dbm):
            with self.lock:
                self.running += 1
                self.most_running = max(self.most_running, self.running)
            time.sleep(delay(pin_dbm))
            with self.lock:
                self.running -= 1
            return amplifier.measure(pin_dbm), []

        bench._transient = transient
        return bench

    def test_finishing_order_does_not_matter(self):
        s21 = 20 * math.log10(4)
        serial, serial_points = compress.compression(self.bench(1, lambda drive: 0).measure_all, s21)
        # Higher drives finish first here, so the runs come back in reverse order.
        parallel, parallel_points = compress.compression(self.bench(4, lambda drive: 0.02 * (2 - drive)).measure_all, s21)
        self.assertEqual(serial, parallel)
        self.assertEqual([point.pin_dbm for point in serial_points], [point.pin_dbm for point in parallel_points])
        self.assertEqual(self.most_running, 4)

    def test_at_most_four_at_once(self):
        bench = self.bench(4, lambda drive: 0.01)
        drives = [-20.0 + k for k in range(9)]
        points = bench.measure_all(drives)
        self.assertEqual([point.pin_dbm for point in points], drives)
        self.assertEqual(self.most_running, 4)
        self.assertEqual(bench.runs, 9)

    def test_failure_reported_in_drive_order(self):
        bench = self.bench(4, lambda drive: 0)

        def transient(number, pin_dbm):
            # The later drive fails first.
            time.sleep(0.05 if number == 1 else 0)
            raise compress.SimulationError(f"compress_tran{number}: ngspice reported 'Timestep too small'")

        bench._transient = transient
        with self.assertRaisesRegex(compress.SimulationError, "compress_tran1:"):
            bench.measure_all([-10.0, -9.0])


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="compress_")
        self.run_folder = Path(self.folder.name, "run")
        self.run_folder.mkdir()
        self.header = Path(self.folder.name, "header.spice")
        self.header.write_text(HEADER)
        self.environment = dict(os.environ, SIGNOFF_DIR=str(self.run_folder), SIGNOFF_HEADER=str(self.header),
                                SIGNOFF_NETLIST=str(CELLS), SIGNOFF_CORNER="tt")

    def tearDown(self):
        self.folder.cleanup()

    def command(self, template=TEMPLATE, environment=None):
        return subprocess.run([sys.executable, "-m", "benches.compress", str(template)], capture_output=True, text=True,
                              env=environment or self.environment, cwd=ROOT, timeout=600)

    def refused(self, done, words):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("=", done.stdout, "no figure is printed after a failure")
        self.assertNotIn("Traceback", done.stderr)
        for word in words:
            self.assertIn(word, done.stderr)

    def test_limiter_through_ngspice(self):
        done = self.command()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        found = {name: float(value) for name, value in (re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)}
        self.assertEqual(tuple(found), NAMES)

        # S21 of the limiter at small signal: 50 ohm load behind 10 ohm, 2 x 50 / 110
        s21 = 20 * math.log10(100 / 110)
        self.assertRegex(done.stderr, rf"S21 at 60 GHz: {s21:.3f} dB")

        # Dummy supplies: 2.0 V on 200 ohm and 1.2 V on 1 kohm is 21.44 mW, and 6 dBm out within 0.05 dB
        pin_mw = 10 ** ((6.0 - s21 + found["gain_drop_6dbm_db"]) / 10)
        self.assertAlmostEqual(found["pae_6dbm_pct"], 100 * (10 ** 0.6 - pin_mw) / 21.44, delta=0.3)
        self.assertGreater(found["gain_drop_6dbm_db"], 0.1)
        self.assertLess(found["gain_drop_6dbm_db"], 1.0)
        self.assertGreater(found["op1db_dbm"], 6.0)

        # every deck carries both files and runs 3 ns from the operating point with steps of 0.2 ps at most
        decks = sorted(self.run_folder.glob("compress_tran*/compress_tran*.sp"))
        self.assertTrue(len(compress.FIRST_STEPS_DB) <= len(decks) <= MOST_RUNS)
        for deck in [self.run_folder / "compress_ac" / "compress_ac.sp", *decks]:
            text = deck.read_text()
            self.assertIn(f'.include "{self.header}"', text)
            self.assertIn(f'.include "{CELLS}"', text)
            self.assertNotIn("uic", text.lower())
        for deck in decks:
            _, stop, _, largest = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", deck.read_text()).groups()
            self.assertEqual(float(stop), 3e-9)
            self.assertLessEqual(float(largest), 0.2e-12)
        # each run in a sub-folder of its own, named after it
        for path in self.run_folder.rglob("*"):
            if path.is_file():
                self.assertEqual(path.parent.parent, self.run_folder)
                self.assertEqual(path.stem.split(".")[0], path.parent.name)

    def test_simulation_error(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sp", dir=self.folder.name, delete=False) as broken:
            broken.write(TEMPLATE.read_text().replace("compress_limiter", "compress_nolimiter"))
        self.refused(self.command(broken.name), ["error:", "compress_ac"])

    def test_timestep_too_small(self):
        # A stand-in ngspice that gives up the way SG13G2 runs do
        tools = Path(self.folder.name, "bin")
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22'\n"
                        "echo 'tran simulation(s) aborted'\nexit 0\n")
        fake.chmod(0o755)
        environment = dict(self.environment, PATH=f"{tools}:{os.environ['PATH']}")
        self.refused(self.command(environment=environment), ["Timestep too small"])

    def test_template_contract(self):
        cases = {
            "amp": (".param amp=0", ".param amp=0.5"),
            "vrf": ("sin(0 {amp} 60g)", "sin(0 {amp} 61g)"),
            "source resistor": ("rsrc rfsrc rfin 50", "rsrc rfsrc rfin 75"),
            "vvddl": ("vvddl vddl 0 dc {vddl}", "vvddl vddl 0 dc 1.2"),
            "circuit only": ("rddl vddl 0 1k", "rddl vddl 0 1k\n.tran 1p 1n"),
        }
        for word, (old, new) in cases.items():
            template = Path(self.folder.name, f"{word.replace(' ', '_')}.sp")
            text = TEMPLATE.read_text()
            self.assertIn(old, text)
            template.write_text(text.replace(old, new))
            self.refused(self.command(template), ["error:", word])

    def test_missing_template_and_settings(self):
        self.refused(self.command(Path(self.folder.name, "none.sp")), ["cannot read"])
        environment = {key: value for key, value in self.environment.items() if key != "SIGNOFF_NETLIST"}
        self.refused(self.command(environment=environment), ["SIGNOFF_NETLIST"])


if __name__ == "__main__":
    unittest.main()
