import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import numpy

from bgr import measure, trim
from scripts import datasheet_plots

PERIOD = 2e-6


def write_curves(path):
    lines = ["supply_v,temperature_c,vref_v"]
    for supply in (1.62, 1.8, 1.98):
        for temperature in (-40, 27, 125):
            lines.append(f"{supply},{temperature},{1.2 + 1e-5 * temperature}")
    path.write_text("\n".join(lines) + "\n")


def write_taps(path):
    lines = ["code,vref_v"] + [f"{code}.0,{1.16 + 0.0024 * code}" for code in range(32)]
    path.write_text("\n".join(lines) + "\n")


def write_wave(path, names, time, columns):
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in numpy.column_stack([time, *columns])]
    path.write_text("\n".join(rows) + "\n")


def square(time, start, high=1.8):
    """High until start, then one rise every chop period."""
    running = ((time - start) % PERIOD) >= PERIOD / 2
    return numpy.where((time < start) | running, high, 0.0)


def write_startup(path):
    # a step to 1.2 V at 5 us, chopping from 10 us
    time = numpy.arange(0, 40e-6, 5e-9)
    vref = numpy.where(time < 5e-6, 0.0, 1.2)
    write_wave(path, ["v(vref)", "r1", "v(xtop.pi1)"], time, [vref, numpy.full_like(time, 0.054), square(time, 10e-6)])


def write_chop(path):
    # 10 uVpp about 1.2 V, bypass released at 6 us
    time = numpy.arange(0, 20e-6, 5e-9)
    vref = 1.2 + 5e-6 * numpy.sin(2 * numpy.pi * time / PERIOD)
    bypass = numpy.where(time < 6e-6, 0.0, 1.8)
    write_wave(path, ["v(vref)", "v(xtop.vtap)", "v(xtop.pi1)", "v(xtop.bypass_n)"], time,
               [vref, vref, square(time, 0.0), bypass])


class Readers(unittest.TestCase):
    def setUp(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        self.folder = Path(directory.name)

    def test_curves(self):
        write_curves(self.folder / "curves.csv")
        curves = datasheet_plots.read_curves(self.folder / "curves.csv")
        self.assertEqual(sorted(curves), [1.62, 1.8, 1.98])
        temperatures, volts = curves[1.8]
        numpy.testing.assert_allclose(temperatures, [-40, 27, 125])
        self.assertAlmostEqual(volts[2], 1.20125)

    def test_taps_and_code(self):
        write_taps(self.folder / "taps.csv")
        volts, code = datasheet_plots.read_taps(self.folder / "taps.csv")
        self.assertEqual(len(volts), 32)
        # nearest to the 1.2027 V target: (1.2027 - 1.16) / 2.4 mV = 17.8
        self.assertEqual(code, 18)
        # the corrected mode's 1.20056 V: 16.9
        self.assertEqual(datasheet_plots.read_taps(self.folder / "taps.csv", trim.CURVE_TARGET)[1], 17)

    def test_startup(self):
        write_startup(self.folder / "startup_wave.txt")
        wave = datasheet_plots.read_startup(self.folder / "startup_wave.txt")
        self.assertAlmostEqual(wave["final"], 1.2, places=9)
        # the step at 5 us is seen one period late
        self.assertAlmostEqual(wave["settle"] * 1e6, 7.0, delta=0.02)
        self.assertAlmostEqual(wave["chopping"] * 1e6, 10.0, delta=0.01)

    def test_ripple(self):
        write_chop(self.folder / "chop_wave.txt")
        wave = datasheet_plots.read_ripple(self.folder / "chop_wave.txt")
        self.assertAlmostEqual(wave["ripple"] * 1e6, 10.0, delta=0.01)
        self.assertAlmostEqual(wave["mean"], 1.2, places=9)
        self.assertAlmostEqual(wave["release"] * 1e6, 6.0, delta=0.01)

    def test_missing(self):
        with self.assertRaisesRegex(measure.MeasurementError, "missing"):
            datasheet_plots.read_curves(self.folder / "curves.csv")
        with self.assertRaisesRegex(measure.MeasurementError, "missing"):
            datasheet_plots.read_startup(self.folder / "startup_wave.txt")

    def test_garbled(self):
        path = self.folder / "curves.csv"
        write_curves(path)
        path.write_text(path.read_text().replace("1.98,125", "1.98,hot"))
        with self.assertRaisesRegex(measure.MeasurementError, "not numeric"):
            datasheet_plots.read_curves(path)

        path = self.folder / "taps.csv"
        write_taps(path)
        path.write_text(path.read_text().replace("code,vref_v", "vref_v,code"))
        with self.assertRaisesRegex(measure.MeasurementError, "header"):
            datasheet_plots.read_taps(path)

        path = self.folder / "chop_wave.txt"
        write_chop(path)
        path.write_text(path.read_text()[:-40])
        with self.assertRaises(measure.MeasurementError):
            datasheet_plots.read_ripple(path)

    def test_supply_missing(self):
        path = self.folder / "curves.csv"
        write_curves(path)
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("1.62")))
        with self.assertRaisesRegex(measure.MeasurementError, "1.62 V"):
            datasheet_plots.read_curves(path)


class Drawing(unittest.TestCase):
    def setUp(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        self.folder = Path(directory.name)
        self.runs = {bench: self.folder / "spec" / bench / "tt" for bench in ("trim", "chop", "startup")}
        for folder in self.runs.values():
            folder.mkdir(parents=True)
        write_curves(self.runs["trim"] / "curves.csv")
        write_taps(self.runs["trim"] / "taps.csv")
        write_curves(self.runs["trim"] / "curve_curves.csv")
        write_taps(self.runs["trim"] / "curve_taps.csv")
        write_startup(self.runs["startup"] / "startup_wave.txt")
        write_chop(self.runs["chop"] / "chop_wave.txt")
        self.output = self.folder / "doc"

    def arguments(self):
        return [f"--{bench}={folder}" for bench, folder in self.runs.items()] + ["--run", "commit 0000000",
                                                                                 "-o", str(self.output)]

    def test_pngs(self):
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(datasheet_plots.main(self.arguments()), 0)
        for name in datasheet_plots.NAMES.values():
            picture = (self.output / name).read_bytes()
            self.assertTrue(picture.startswith(b"\x89PNG"))
            self.assertLess(len(picture), 100_000)

    def test_nothing_drawn_without_the_corrected_curves(self):
        (self.runs["trim"] / "curve_curves.csv").unlink()
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(datasheet_plots.main(self.arguments()), 1)
        self.assertIn("curve_curves.csv is missing", errors.getvalue())
        self.assertFalse(self.output.exists())

    def test_nothing_drawn_on_a_missing_file(self):
        (self.runs["chop"] / "chop_wave.txt").unlink()
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(datasheet_plots.main(self.arguments()), 1)
        self.assertIn("chop_wave.txt is missing", errors.getvalue())
        self.assertFalse(self.output.exists())


if __name__ == "__main__":
    unittest.main()
