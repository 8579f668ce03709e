"""doc.plots.plots on made-up Touchstone files and model records."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy
import skrf

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "slow_cold", "fast"]
MOST_BYTES = 120_000


def write_touchstone(folder, corner, comments=True):
    frequency = numpy.linspace(1e9, 110e9, 219)
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3 * numpy.exp(-1j * frequency / 2e10)
    s[:, 1, 0] = 8 * numpy.exp(-((frequency - 60e9) / 30e9) ** 2)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = -0.2 + 0.1j
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    if comments:
        network.comments = f"run: runs/spec/sparam/{corner}\nconfig: signoff/sikpa.toml\nview: extracted output_stage, schematic driver"
    network.write_touchstone(folder / f"sikpa_{corner}.s2p", form="ri", skrf_comment=False)


def write_csv(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


def write_wake_dat(path, cb_ns, bias_ns):
    """The sequencer edges of a wake transient, in the layout of ngspice's wrdata, EN at 61 ns."""
    time = numpy.arange(0, 200.05, 0.2)
    levels = [1.2 * numpy.clip((time - edge) / 1.0, 0, 1) for edge in (61, 61 + cb_ns, 61 + bias_ns)]
    lines = [" time v(en) v(cb_en) v(bias_en) v(xdut.vcb1)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time * 1e-9, *levels, levels[1])]
    path.write_text("\n".join(lines) + "\n")


def write_model(folder, corner):
    folder = folder / corner
    (folder / "run" / "spec" / "model" / corner).mkdir(parents=True)
    write_wake_dat(folder / "run" / "spec" / "model" / corner / "wake.dat", 19.2, 39.2)
    (folder / "run" / "netlists").mkdir()
    (folder / "run" / "netlists" / "output_stage.spice").write_text("")
    (folder / "run" / "netlists" / "driver.schematic.spice").write_text("")
    pin = numpy.linspace(-30, -8, 12)
    pout = pin + 20 - numpy.log1p(numpy.exp(pin + 12))
    write_csv(folder / "amam_model.csv", ["pin_dbm", "pout_dbm", "gain_db"], zip(pin, pout, pout - pin))
    write_csv(folder / "amam_transistor.csv", ["pin_dbm", "pout_dbm", "gain_db"], zip(pin[::3], pout[::3] + 0.1, pout[::3] + 0.1 - pin[::3]))
    time = numpy.arange(0, 150, 2.0)
    share = numpy.clip((time - 40) / 30, 0, 1)
    write_csv(folder / "wake_model.csv", ["time_ns", "gain_db", "icc_ma"], zip(time, -40 + 60 * share, 40 * share))
    write_csv(folder / "wake_transistor.csv", ["time_ns", "i1_ma", "i2_ma", "icc_ma"], zip(time, 12 * share, 24 * share, 40 * share))
    for name in ("amam_model.csv", "amam_transistor.csv", "wake_model.csv", "wake_transistor.csv"):
        shutil.copy(folder / name, folder / "run" / "spec" / "model" / corner)


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="plots_")
        base = Path(self.folder.name)
        self.touchstone, self.model, self.output = base / "touchstone", base / "model", base / "out"
        for folder in (self.touchstone, self.model, self.output):
            folder.mkdir()
        for corner in CORNERS:
            write_touchstone(self.touchstone, corner)
            write_model(self.model, corner)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *plots):
        command = [sys.executable, "-m", "doc.plots.plots", *plots, "--touchstone", str(self.touchstone), "--model", str(self.model),
                   "-o", str(self.output)]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)

    def test_every_plot(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        for name in ("sparam", "compression", "wake"):
            path = self.output / f"{name}.png"
            self.assertTrue(path.read_bytes().startswith(b"\x89PNG"), name)
            self.assertLess(path.stat().st_size, MOST_BYTES, name)
        sources = (self.output / "sources.txt").read_text()
        for corner in CORNERS:
            self.assertIn(f"  {corner}: runs/spec/sparam/{corner}, configuration signoff/sikpa.toml", sources)
            self.assertIn(f"  {corner}: {self.model / corner / 'run' / 'spec' / 'model' / corner} (", sources)
        self.assertIn("view extracted output_stage, schematic driver", sources)

    def test_one_plot_keeps_other_sources(self):
        self.assertEqual(self.run_script().returncode, 0)
        before = (self.output / "sources.txt").read_text()
        done = self.run_script("wake")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual((self.output / "sources.txt").read_text(), before)

    def test_missing_touchstone(self):
        (self.touchstone / "sikpa_slow.s2p").unlink()
        done = self.run_script("sparam")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sikpa_slow.s2p is missing", done.stderr)
        self.assertFalse((self.output / "sparam.png").exists())

    def test_unnamed_run(self):
        write_touchstone(self.touchstone, "fast", comments=False)
        done = self.run_script("sparam")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("does not name its run", done.stderr)

    def test_garbled_touchstone(self):
        path = self.touchstone / "sikpa_tt.s2p"
        lines = path.read_text().split("\n")
        lines[30] = "1.2.3 x"
        path.write_text("\n".join(lines))
        done = self.run_script("sparam")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sikpa_tt.s2p", done.stderr)
        self.assertNotIn("Traceback", done.stderr)

    def test_missing_record(self):
        (self.model / "slow_cold" / "amam_transistor.csv").unlink()
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("amam_transistor.csv", done.stderr)
        self.assertTrue((self.output / "sparam.png").exists(), "the other plots are still made")

    def test_unknown_run(self):
        shutil.rmtree(self.model / "tt" / "run")
        done = self.run_script("compression")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("run of the model records is unknown", done.stderr)

    def test_sequencer_edges(self):
        from doc.plots import plots

        path = self.model / "slow" / "run" / "spec" / "model" / "slow"
        write_wake_dat(path / "wake.dat", 18.7, 38.9)
        cb_en, bias_en = plots.sequencer_edges(path)
        self.assertAlmostEqual(cb_en, 18.7, delta=1e-6)
        self.assertAlmostEqual(bias_en, 38.9, delta=1e-6)

    def test_no_wake_transient(self):
        (self.model / "fast" / "run" / "spec" / "model" / "fast" / "wake.dat").unlink()
        done = self.run_script("wake")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("wake.dat", done.stderr)

    def test_record_not_from_its_run(self):
        path = self.model / "slow" / "amam_model.csv"
        path.write_text(path.read_text().replace("\n-8,", "\n-8.5,"))
        done = self.run_script("compression")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("differs from the one in", done.stderr)

    def test_garbled_record(self):
        for path in (self.model / "fast" / "wake_transistor.csv", self.model / "fast" / "run" / "spec" / "model" / "fast" / "wake_transistor.csv"):
            lines = path.read_text().split("\n")
            lines[5] = "12,abc,3,4"
            path.write_text("\n".join(lines))
        done = self.run_script("wake")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("line 6", done.stderr)

    def test_wrong_header(self):
        for path in (self.model / "tt" / "wake_model.csv", self.model / "tt" / "run" / "spec" / "model" / "tt" / "wake_model.csv"):
            path.write_text(path.read_text().replace("icc_ma", "icc_a", 1))
        done = self.run_script("wake")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("time_ns,gain_db,icc_ma", done.stderr)


if __name__ == "__main__":
    unittest.main()
