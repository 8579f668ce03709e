"""rfmeasure.py on synthetic signals of known answer and on one ngspice transient."""

import math
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
from benches import rfmeasure
from benches.rfmeasure import MeasureError

F = 60e9
W = 2 * math.pi * F


def uneven_time(stop, points, seed=1):
    """Sorted random time points from 0 to stop, as a transient with a varying step gives."""
    inner = numpy.sort(numpy.random.default_rng(seed).uniform(0, stop, points - 2))
    return numpy.concatenate(([0.0], inner, [stop]))


def dbm(amplitude):
    return 10 + 20 * math.log10(amplitude)


class Tone(unittest.TestCase):
    def test_amplitude_and_phase_on_uneven_grid(self):
        time = uneven_time(2e-9, 20000)
        for phase in (0.7, -0.7, 2.5):
            signal = 0.3 * numpy.cos(W * time + phase) + 0.1 + 0.05 * numpy.cos(2 * W * time)
            found = rfmeasure.tone(time, signal, F, 1e-9, 2e-9)
            self.assertAlmostEqual(abs(found), 0.3, delta=0.3e-3)
            self.assertAlmostEqual(numpy.angle(found), phase, delta=2e-3)

    def test_sine_is_cosine_late_by_a_quarter(self):
        time = numpy.linspace(0, 1e-9, 6001)
        found = rfmeasure.tone(time, 0.5 * numpy.sin(W * time), F, 0, 1e-9)
        self.assertAlmostEqual(found.real, 0, delta=5e-4)
        self.assertAlmostEqual(found.imag, -0.5, delta=5e-4)

    def test_window_of_part_periods(self):
        # 0.87 ns holds 52.2 periods; a large DC offset would leak into an untrimmed window
        time = uneven_time(1.2e-9, 20000, seed=2)
        signal = 2.0 + 0.3 * numpy.cos(W * time + 0.4)
        found = rfmeasure.tone(time, signal, F, 0.13e-9, 1.0e-9)
        self.assertAlmostEqual(abs(found), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(numpy.angle(found), 0.4, delta=2e-3)

    def test_window_outside_record(self):
        time = numpy.linspace(0, 1e-9, 6001)
        with self.assertRaisesRegex(MeasureError, "outside the record"):
            rfmeasure.tone(time, numpy.sin(W * time), F, 0.5e-9, 1.5e-9)

    def test_window_shorter_than_a_period(self):
        time = numpy.linspace(0, 1e-9, 6001)
        with self.assertRaisesRegex(MeasureError, "shorter than one period"):
            rfmeasure.tone(time, numpy.sin(W * time), F, 0.5e-9, 0.51e-9)

    def test_coarse_samples(self):
        time = numpy.linspace(0, 1e-9, 241)
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            rfmeasure.tone(time, numpy.sin(W * time), F, 0, 1e-9)


class Levels(unittest.TestCase):
    def test_mean(self):
        time = uneven_time(1e-9, 5000, seed=3)
        self.assertAlmostEqual(rfmeasure.mean(time, 2 + numpy.sin(W * time), 0.2e-9, 0.9e-9), 2.0, delta=1e-3)
        # a ramp is exact under the trapezoid rule, window edges between samples
        self.assertAlmostEqual(rfmeasure.mean(time, time * 1e9, 0.123e-9, 0.777e-9), 0.45, delta=1e-9)
        with self.assertRaises(MeasureError):
            rfmeasure.mean(time, time, 0.5e-9, 1.5e-9)

    def test_gain(self):
        # 1 V EMF behind 50 ohm into 50 ohm gives 0.5 V: 0 dB. 1 V out is 6.02 dB.
        self.assertAlmostEqual(rfmeasure.gain_db(1.0, 0.5), 0.0, places=9)
        self.assertAlmostEqual(rfmeasure.gain_db(1.0, 1.0j), 6.0206, places=4)
        self.assertAlmostEqual(rfmeasure.gain_db(0.2, 0.5), 13.9794, places=4)
        with self.assertRaises(MeasureError):
            rfmeasure.gain_db(0.0, 0.5)
        with self.assertRaises(MeasureError):
            rfmeasure.gain_db(1.0, 0.0)

    def test_power(self):
        # 1 V peak on 50 ohm is 10 mW; 2 V EMF behind 50 ohm makes 10 mW available
        self.assertAlmostEqual(rfmeasure.power_dbm(1.0), 10.0, places=9)
        self.assertAlmostEqual(rfmeasure.power_dbm(-0.6309573j), 6.0, places=5)
        self.assertAlmostEqual(rfmeasure.available_dbm(2.0), 10.0, places=9)
        with self.assertRaises(MeasureError):
            rfmeasure.power_dbm(0)


class TwoTone(unittest.TestCase):
    LOW, HIGH = 60e9, 61e9

    def signal(self, time, low, high, im3_low, im3_high):
        w1, w2 = 2 * math.pi * self.LOW, 2 * math.pi * self.HIGH
        return (low * numpy.cos(w1 * time) + high * numpy.cos(w2 * time + 0.3)
                + im3_low * numpy.cos((2 * w1 - w2) * time + 1.0) + im3_high * numpy.cos((2 * w2 - w1) * time - 0.5))

    def test_worse_side_in_both_orders(self):
        # OIP3 of a side is P_fund + (P_fund - P_im3) / 2, with P = 10 + 20 log10(amplitude) dBm on 50 ohm
        time = uneven_time(3e-9, 60000, seed=4)
        low_side = dbm(0.5) + (dbm(0.5) - dbm(0.01)) / 2
        high_side = dbm(0.4) + (dbm(0.4) - dbm(0.004)) / 2
        self.assertLess(low_side, high_side)
        found = rfmeasure.oip3_dbm(time, self.signal(time, 0.5, 0.4, 0.01, 0.004), self.LOW, self.HIGH, 0.05e-9, 3e-9)
        self.assertAlmostEqual(found, low_side, delta=0.02)

        low_side = dbm(0.4) + (dbm(0.4) - dbm(0.004)) / 2
        high_side = dbm(0.5) + (dbm(0.5) - dbm(0.01)) / 2
        found = rfmeasure.oip3_dbm(time, self.signal(time, 0.4, 0.5, 0.004, 0.01), self.LOW, self.HIGH, 0.05e-9, 3e-9)
        self.assertAlmostEqual(found, high_side, delta=0.02)

    def test_cubic_amplifier(self):
        # y = x - c x^3 with two tones of amplitude a: fundamentals a - 9/4 c a^3, products 3/4 c a^3 each
        amplitude, cubic = 0.1, 2.0
        time = uneven_time(2.2e-9, 60000, seed=5)
        w1, w2 = 2 * math.pi * self.LOW, 2 * math.pi * self.HIGH
        x = amplitude * (numpy.cos(w1 * time) + numpy.cos(w2 * time))
        fundamental = amplitude - 9 / 4 * cubic * amplitude ** 3
        product = 3 / 4 * cubic * amplitude ** 3
        expected = dbm(fundamental) + (dbm(fundamental) - dbm(product)) / 2
        found = rfmeasure.oip3_dbm(time, x - cubic * x ** 3, self.LOW, self.HIGH, 0.1e-9, 2.2e-9)
        self.assertAlmostEqual(found, expected, delta=0.02)
        powers = rfmeasure.two_tone(time, x - cubic * x ** 3, self.LOW, self.HIGH, 0.1e-9, 2.2e-9)
        self.assertAlmostEqual(powers["im3_low"], dbm(product), delta=0.02)
        self.assertAlmostEqual(powers["im3_high"], dbm(product), delta=0.02)

    def test_linear_output_has_no_intercept(self):
        time = uneven_time(2e-9, 40000, seed=6)
        with self.assertRaises(MeasureError):
            rfmeasure.oip3_dbm(time, self.signal(time, 0.5, 0.5, 0, 0), self.LOW, self.HIGH, 0, 2e-9)


class Settling(unittest.TestCase):
    def test_largest_error_in_both_orders(self):
        time = numpy.linspace(0, 100e-9, 10001)
        early = numpy.where((time > 20e-9) & (time < 21e-9), -0.05, 0.0)
        late = numpy.where((time > 80e-9) & (time < 81e-9), 0.02, 0.0)
        self.assertAlmostEqual(rfmeasure.settling_error(time, 1.0 + early + late, 1.0, 10e-9), 0.05, places=9)
        self.assertAlmostEqual(rfmeasure.settling_error(time, 1.0 + early / 2.5 + late * 2.5, 1.0, 10e-9), 0.05, places=9)
        # a deviation before the start is not counted
        self.assertAlmostEqual(rfmeasure.settling_error(time, 1.0 + early + late, 1.0, 50e-9), 0.02, places=9)
        with self.assertRaises(MeasureError):
            rfmeasure.settling_error(time, time, 1.0, 200e-9)

    def test_conducting_vce(self):
        time = numpy.linspace(0, 10e-9, 101)
        hot = numpy.where(time < 5e-9, 1.8, 1.4)
        hot_current = numpy.where(time < 5e-9, 0.9e-6, 1.1e-6)  # off while at 1.8 V
        cool = numpy.full(time.shape, 1.2)
        cool_current = numpy.full(time.shape, 2e-3)
        self.assertAlmostEqual(rfmeasure.vce_on_max(time, [(hot, hot_current), (cool, cool_current)]), 1.4)
        self.assertAlmostEqual(rfmeasure.vce_on_max(time, [(cool, cool_current), (hot, hot_current)]), 1.4)
        self.assertAlmostEqual(rfmeasure.vce_on_max(time, [(cool + 0.3, cool_current), (hot, hot_current)]), 1.5)
        self.assertAlmostEqual(rfmeasure.vce_on_max(time, [(hot, hot_current), (cool + 0.3, cool_current)]), 1.5)
        self.assertAlmostEqual(rfmeasure.vce_on_max(time, [(hot, hot_current)], start=0, stop=6e-9), 1.4)
        with self.assertRaisesRegex(MeasureError, "no device"):
            rfmeasure.vce_on_max(time, [(hot, hot_current)], start=0, stop=4e-9)
        with self.assertRaisesRegex(MeasureError, "no device"):
            rfmeasure.vce_on_max(time, [(hot, hot_current * 0.5)])
        with self.assertRaises(MeasureError):
            rfmeasure.vce_on_max(time, [(hot[:-1], hot_current)])


class Wrdata(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="rf_")
        self.path = Path(self.folder.name, "wave.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def test_transient_columns(self):
        self.write([" time            v(out)          i(vvcc)        ",
                    " 0.00000000e+00  1.00000000e-01 -2.00000000e-03 ",
                    " 2.00000000e-13  1.50000000e-01 -2.10000000e-03 "])
        data = rfmeasure.read_wrdata(self.path, ["v(out)", "I(VVCC)"])
        self.assertEqual(list(data), ["time", "v(out)", "i(vvcc)"])
        self.assertAlmostEqual(data["i(vvcc)"][1], -2.1e-3)

    def test_complex_columns(self):
        self.write([" frequency       v(out)          v(out)         ",
                    " 6.00000000e+10  3.00000000e-01 -4.00000000e-01 "])
        data = rfmeasure.read_wrdata(self.path, ["v(out)"], scale="frequency")
        self.assertEqual(data["v(out)"][0], 0.3 - 0.4j)

    def refused(self, lines, words, names=("v(out)",)):
        if lines is not None:
            self.write(lines)
        with self.assertRaises(MeasureError) as caught:
            rfmeasure.read_wrdata(self.path, names)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_missing_file(self):
        self.refused(None, ["cannot read", "wave.dat"])

    def test_missing_column(self):
        self.refused([" time v(in)", " 0 1", " 1e-12 2"], ["lacks v(out)"])

    def test_garbled_row(self):
        self.refused([" time v(out)", " 0 1", " 1e-12 2x", " 2e-12 3"], ["line 3"])

    def test_short_row(self):
        self.refused([" time v(out)", " 0 1", " 1e-12"], ["line 3"])

    def test_no_header(self):
        self.refused([" 0 1", " 1e-12 2"], ["wr_vecnames"])

    def test_scale_repeated(self):
        self.refused([" time v(out) time v(in)", " 0 1 0 2"], ["wr_singlescale"])

    def test_not_finite(self):
        self.refused([" time v(out)", " 0 1", " 1e-12 nan"], ["not finite"])

    def test_time_going_back(self):
        self.refused([" time v(out)", " 0 1", " 2e-12 2", " 1e-12 3"], ["does not increase"])

    def test_empty_and_binary(self):
        self.refused([""], ["empty"])
        self.path.write_bytes(bytes(range(256)))
        self.refused(None, ["wave.dat"])


class Ngspice(unittest.TestCase):
    def test_divider_transient(self):
        # A 1 V, 60 GHz EMF behind 50 ohm into 50 ohm gives 0.5 V: a sine, so -0.5j as a complex amplitude.
        deck = """* rfmeasure transient check
vrf src 0 dc 0 sin(0 1 60g)
rsrc src out 50
rload out 0 50
vvcc vcc 0 dc 2
rcc vcc 0 1k
.control
set wr_singlescale
set wr_vecnames
save v(out) i(vvcc)
tran 0.2p 1n 0.4n 0.2p
wrdata rf_wave.dat v(out) i(vvcc)
.endc
.end
"""
        with tempfile.TemporaryDirectory(prefix="rf_") as folder:
            Path(folder, "rf_wave.sp").write_text(deck)
            done = subprocess.run(["ngspice", "-b", "rf_wave.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
            self.assertEqual(done.returncode, 0, done.stdout[-2000:])
            data = rfmeasure.read_wrdata(Path(folder, "rf_wave.dat"), ["v(out)", "i(vvcc)"])
        found = rfmeasure.tone(data["time"], data["v(out)"], F, 0.5e-9, 1e-9)
        self.assertAlmostEqual(found.real, 0, delta=1e-3)
        self.assertAlmostEqual(found.imag, -0.5, delta=1e-3)
        self.assertAlmostEqual(rfmeasure.gain_db(1.0, found), 0.0, delta=0.01)
        # the supply delivers 2 V x 2 mA = 4 mW, and ngspice's current into its + node is negative
        self.assertAlmostEqual(rfmeasure.mean(data["time"], -2.0 * data["i(vvcc)"], 0.5e-9, 1e-9), 4e-3, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
