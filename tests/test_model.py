"""Fit and figures of the model bench on curves with a known answer, and the model itself in Icarus."""

import math
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
from benches import model, model_fit
from benches.model_fit import FitError

CASE = ROOT / "tests" / "cases" / "model_params.svh"


def rapp_op1db_dbm(vsat, smoothness):
    """Output power of a Rapp curve at 1 dB of compression, in closed form."""
    x = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    vout = vsat * x * 10 ** (-1 / 20)
    return 10 * math.log10(vout ** 2 / 100 / 1e-3)


def amplitude(dbm):
    return numpy.sqrt(2 * 50 * 1e-3 * 10 ** (numpy.asarray(dbm, dtype=float) / 10))


class RappFit(unittest.TestCase):
    GAIN_DB, VSAT, SMOOTHNESS = 19.0, 0.9, 2.5

    def points(self):
        pin = numpy.array(model.drives(self.GAIN_DB))
        vin = amplitude(pin)
        return vin, model_fit.rapp(vin, 10 ** (self.GAIN_DB / 20), self.VSAT, self.SMOOTHNESS)

    def test_known_curve_is_recovered(self):
        gain_db, vsat, smoothness, misfit = model_fit.fit_rapp(*self.points())
        self.assertAlmostEqual(gain_db, self.GAIN_DB, delta=0.01)
        self.assertAlmostEqual(vsat, self.VSAT, delta=0.01 * self.VSAT)
        self.assertAlmostEqual(smoothness, self.SMOOTHNESS, delta=0.05 * self.SMOOTHNESS)
        self.assertLess(misfit, 1e-3)

    def test_op1db_of_a_fine_sweep(self):
        pin = numpy.arange(-40, 10.01, 0.5)
        vout = model_fit.rapp(amplitude(pin), 10 ** (self.GAIN_DB / 20), self.VSAT, self.SMOOTHNESS)
        pout = model_fit.incident_dbm(vout)
        found = model_fit.op1db_dbm(pin, pout, self.GAIN_DB)
        self.assertAlmostEqual(found, rapp_op1db_dbm(self.VSAT, self.SMOOTHNESS), delta=0.05)

    def test_op1db_of_the_coarse_sweep(self):
        # the bench's own levels, read between the two around 1 dB
        vin, vout = self.points()
        found = model_fit.op1db_dbm(model_fit.incident_dbm(vin), model_fit.incident_dbm(vout), self.GAIN_DB)
        self.assertAlmostEqual(found, rapp_op1db_dbm(self.VSAT, self.SMOOTHNESS), delta=0.3)

    def test_op1db_against_a_higher_reference(self):
        # a reference 0.5 dB above the curve's own gain reads 1 dB of drop earlier, at a lower output
        pin = numpy.arange(-40, 10.01, 0.5)
        pout = model_fit.incident_dbm(model_fit.rapp(amplitude(pin), 10 ** (self.GAIN_DB / 20), self.VSAT, self.SMOOTHNESS))
        self.assertLess(model_fit.op1db_dbm(pin, pout, self.GAIN_DB + 0.5), model_fit.op1db_dbm(pin, pout, self.GAIN_DB) - 0.5)

    def test_sweep_short_of_compression_fails(self):
        pin = numpy.arange(-40, -20, 0.5)
        pout = pin + 19.0
        with self.assertRaises(FitError):
            model_fit.op1db_dbm(pin, pout, 19.0)

    def test_sweep_starting_compressed_fails(self):
        with self.assertRaises(FitError):
            model_fit.op1db_dbm([0.0, 1.0, 2.0], [17.0, 17.5, 18.0], 19.0)

    def test_garbled_sweeps_fail(self):
        for pin, pout in (([0.0, 1.0, float("nan")], [19.0, 19.5, 19.8]), ([1.0, 0.0, 2.0], [19.0, 19.5, 19.8]), ([0.0], [19.0]),
                          ([0.0, 1.0], [19.0])):
            with self.subTest(pin=pin, pout=pout), self.assertRaises(FitError):
                model_fit.op1db_dbm(pin, pout, 19.0)

    def test_garbled_fits_fail(self):
        vin, vout = self.points()
        for bad_in, bad_out in ((vin[:3], vout[:3]), (vin, -vout), (vin[::-1], vout[::-1]), (vin, numpy.append(vout[:-1], numpy.inf))):
            with self.assertRaises(FitError):
                model_fit.fit_rapp(bad_in, bad_out)


class Drives(unittest.TestCase):
    def test_levels_follow_the_gain(self):
        low, high = model.drives(19.0), model.drives(25.0)
        self.assertEqual(len(low), len(model.TRANSIENTS[0]) + len(model.TRANSIENTS[1]))
        self.assertTrue(all(b > a for a, b in zip(low, low[1:])))
        # 8.4 dBm of linear output at 19 dB of S21 sits at the fourth level
        self.assertAlmostEqual(low[3], 8.4 - 19.0, delta=1e-9)
        # 6 dB more gain asks for 6 dB less drive, less the 0.44 dB a dB rise of the compressed output
        self.assertAlmostEqual(high[3] - low[3], -6.0 + 0.44 * 6.0, delta=1e-9)


class Wake(unittest.TestCase):
    TAU_NS = 10.0
    START_NS = 5.0

    def record(self, tau_ns, start_ns=START_NS, final=1.0):
        time = numpy.arange(0, 200.01, 0.1)
        return time, final * numpy.where(time > start_ns, 1 - numpy.exp(-(time - start_ns) / tau_ns), 0.0)

    def test_exponential_wake_time(self):
        time, current = self.record(self.TAU_NS, final=0.012)
        found = model_fit.wake_time(time, [current], [0.012], 0.0)
        self.assertAlmostEqual(found, self.START_NS + self.TAU_NS * math.log(20), delta=0.05)

    def test_latest_stage_wins_in_either_order(self):
        time, slow = self.record(self.TAU_NS)
        _, fast = self.record(self.TAU_NS / 2)
        expected = self.START_NS + self.TAU_NS * math.log(20)
        self.assertAlmostEqual(model_fit.wake_time(time, [slow, fast], [1.0, 1.0], 0.0), expected, delta=0.05)
        self.assertAlmostEqual(model_fit.wake_time(time, [fast, slow], [1.0, 1.0], 0.0), expected, delta=0.05)

    def test_latest(self):
        self.assertEqual(model_fit.latest([3.0, 5.0]), 5.0)
        self.assertEqual(model_fit.latest([5.0, 3.0]), 5.0)
        self.assertIsNone(model_fit.latest([5.0, None]))
        with self.assertRaises(FitError):
            model_fit.latest([])

    def test_falling_current_is_not_settled(self):
        # a current that falls away from its settled value at the end never counts as woken
        time, current = self.record(self.TAU_NS)
        self.assertIsNone(model_fit.wake_time(time, [1.0 - current], [1.0], 0.0))

    def test_wake_time_against_start(self):
        time, current = self.record(self.TAU_NS)
        found = model_fit.wake_time(time, [current], [1.0], 2.0)
        self.assertAlmostEqual(found, self.START_NS + self.TAU_NS * math.log(20) - 2.0, delta=0.05)

    def test_bad_settled_value_fails(self):
        time, current = self.record(self.TAU_NS)
        with self.assertRaises(FitError):
            model_fit.wake_time(time, [current], [0.0], 0.0)
        with self.assertRaises(FitError):
            model_fit.wake_time(time, [current], [1.0, 1.0], 0.0)

    def test_table(self):
        time = numpy.arange(0, 100.01, 0.5) * 1e-9
        current = 0.024 * numpy.clip((time - 10e-9) / 20e-9, -0.1, 1)
        table = model_fit.wake_table(time, current, 10e-9, 0.024, 5e-9, 60e-9)
        self.assertEqual(len(table), 11)
        numpy.testing.assert_allclose(table[:5], [0.0, 0.25, 0.5, 0.75, 1.0], atol=1e-9)
        self.assertEqual(table[-1], 1.0)
        with self.assertRaises(FitError):
            model_fit.wake_table(time, current, 10e-9, 0.024, 5e-9, 120e-9)
        with self.assertRaises(FitError):
            model_fit.wake_table(time, current, 10e-9, -0.024, 5e-9, 60e-9)


class WakeRecord(unittest.TestCase):
    """wake_figures on a made-up wake run with the bench's vector names."""

    def data(self, swap=False):
        time = numpy.arange(0, 200.01, 0.1) * 1e-9
        edges = {"v(en)": 61e-9, "v(cb_en)": 80e-9, "v(bias_en)": 100e-9}
        if swap:
            edges["v(cb_en)"], edges["v(bias_en)"] = edges["v(bias_en)"], edges["v(cb_en)"]
        data = {"time": time, **{name: numpy.where(time >= at, 1.2, 0.0) for name, at in edges.items()}}
        rise = numpy.where(time > 100e-9, 1 - numpy.exp(-(time - 100e-9) / 10e-9), 0.0)
        data["i(l.xdut.le1)"] = 0.012 * rise
        data["i(l.xdut.le3)"] = 0.024 * rise
        # the supply source's current is negative while it delivers
        data["i(vvcc)"] = -(1e-6 + numpy.where(time >= 80e-9, 2e-3, 0.0) + numpy.where(time >= 100e-9, 3e-3, 0.0) + 0.036 * rise)
        return data

    def test_figures(self):
        found = model.wake_figures({"vddl": "1.2"}, self.data())
        self.assertAlmostEqual(found["cb_s"], 19e-9, delta=0.2e-9)
        self.assertAlmostEqual(found["bias_s"], 39e-9, delta=0.2e-9)
        self.assertAlmostEqual(found["icc_asleep"], 1e-6, delta=1e-9)
        self.assertAlmostEqual(found["icc_cb"], 2.001e-3, delta=1e-6)
        self.assertAlmostEqual(found["icc_awake"] - found["settled"]["i1"] - found["settled"]["i2"], 5.001e-3, delta=1e-5)
        self.assertAlmostEqual(found["wake_s"], 39e-9 + 10e-9 * math.log(20), delta=0.2e-9)
        self.assertAlmostEqual(found["tables"]["i1"][10], 1 - math.exp(-1), delta=0.01)

    def test_enables_out_of_order_fail(self):
        with self.assertRaises(FitError):
            model.wake_figures({"vddl": "1.2"}, self.data(swap=True))


class ModelOutput(unittest.TestCase):
    GOOD = "asleep 1.0e-2 1.0e-6\nwake 0.0 1.0e-2 1.0e-6 0.0 0.0\nsmall 10.0\namam -30.0 -10.0\namam -29.5 -9.5\n"

    def test_reads(self):
        rows = model_fit.read_model_run("VCD info: ignored\n" + self.GOOD)
        self.assertEqual(rows["amam"].shape, (2, 2))
        self.assertEqual(rows["small"][0][0], 10.0)

    def test_garbled_or_missing_rows_fail(self):
        for text in (self.GOOD.replace("small 10.0\n", ""), self.GOOD.replace("-9.5", "x"), self.GOOD.replace("-9.5", "nan"),
                     self.GOOD.replace("0.0 0.0\n", "0.0\n"), self.GOOD + "small 11.0\n", ""):
            with self.subTest(text=text), self.assertRaises(FitError):
                model_fit.read_model_run(text)

    def test_params_refuse_bad_values(self):
        values = {"gain_db": 19.0, "vsat_v": 0.9, "rapp_p": 2.0, "asleep_gain_db": -40.0, "icc_asleep_a": 1e-6, "icc_cb_a": 2e-3,
                  "icc_bias_a": 4e-3, "i1_a": 0.012, "i2_a": 0.024, "wake_step_ns": 1.0}
        self.assertIn("localparam real GAIN_DB = 19;", model_fit.params_text("tt", values, [0.0, 1.0], [0.0, 1.0]))
        with self.assertRaises(FitError):
            model_fit.params_text("tt", {**values, "vsat_v": float("nan")}, [0.0, 1.0], [0.0, 1.0])
        with self.assertRaises(FitError):
            model_fit.params_text("t t", values, [0.0, 1.0], [0.0, 1.0])
        with self.assertRaises(FitError):
            model_fit.params_text("tt", values, [0.0, 1.0], [0.0, 0.5, 1.0])


class Icarus(unittest.TestCase):
    """The model on a hand-written parameter file: gain 20 dB, Rapp saturation 1 V with p = 2."""

    def run_model(self, params=CASE):
        with tempfile.TemporaryDirectory() as folder:
            build = Path(folder) / "model.vvp"
            done = subprocess.run(["iverilog", "-g2012", "-Wall", f'-DSIKPA_PARAMS="{params}"', "-s", "sikpa_model_tb", "-o", str(build),
                                   str(ROOT / "model" / "sikpa_model_tb.sv"), str(ROOT / "model" / "sikpa.sv")],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stderr.strip(), "")
            ran = subprocess.run(["vvp", "-n", str(build), "+cb_ns=20", "+bias_ns=40", "+wake_ns=80", "+first_dbm=-30", "+last_dbm=10"],
                                 capture_output=True, text=True)
            self.assertEqual(ran.returncode, 0, ran.stderr)
        return model_fit.read_model_run(ran.stdout)

    def test_small_signal_and_compression(self):
        rows = self.run_model()
        self.assertAlmostEqual(20 * math.log10(rows["small"][0][0]), 20.0, delta=0.01)
        amam = {round(pin, 3): pout for pin, pout in rows["amam"]}
        # at -10 dBm in (0.1 V) the linear output is 1 V against a 1 V saturation, of which 2 ** -0.25 remains
        expected = 10 * math.log10((2 ** -0.25) ** 2 / 100 / 1e-3)
        self.assertAlmostEqual(amam[-10.0], expected, delta=0.01)
        self.assertAlmostEqual(amam[-30.0], -10.0, delta=0.01)
        self.assertAlmostEqual(model_fit.op1db_dbm(rows["amam"][:, 0], rows["amam"][:, 1], 20.0), rapp_op1db_dbm(1.0, 2.0), delta=0.05)

    def test_asleep_and_wake(self):
        rows = self.run_model()
        gain, icc = rows["asleep"][0]
        self.assertAlmostEqual(20 * math.log10(gain), -40.0, delta=0.01)
        self.assertAlmostEqual(icc, 1e-6, delta=1e-9)
        wake = rows["wake"]
        # cb_en alone at 30 ns, and awake at the end
        self.assertAlmostEqual(wake[wake[:, 0] == 30.0][0][2], 2e-3, delta=1e-9)
        self.assertAlmostEqual(wake[-1][2], 4e-3 + 12e-3 + 24e-3, delta=1e-9)
        # the driver's ramp reaches 0.95 of its current 9.5 ns after bias_en, which the model sees on its next step
        found = model_fit.wake_time(wake[:, 0], [wake[:, 3], wake[:, 4]], [1.0, 1.0], 0.0)
        self.assertAlmostEqual(found, 40.0 + 0.5 + 9.5, delta=0.6)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["iverilog", "-g2012", f'-DSIKPA_PARAMS="{folder}/none.svh"', "-s", "sikpa_model_tb", "-o",
                                   str(Path(folder) / "model.vvp"), str(ROOT / "model" / "sikpa_model_tb.sv"), str(ROOT / "model" / "sikpa.sv")],
                                  capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
