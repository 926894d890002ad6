import json
import tempfile
import unittest
from pathlib import Path

import numpy

from bgr import model, trim_yield
from bgr.measure import BOLTZMANN_OVER_Q, MeasurementError
from tests.test_model import OUTPUT_SHARE, corrected_parameters, ideal_parameters

COUNT = 12


def light_correction(**changes):
    """The correction's tables with resistors 30 times the drawn ones, so that Vref stays near 1.2 V."""
    flat = numpy.ones(COUNT)
    return corrected_parameters(**{"r0_resistance": 30 * 82e3 * flat, "rc_resistance": 30 * 43e3 * flat, **changes})


def write_run(folder, name, parameters, units=None):
    run = folder / name
    run.mkdir()
    (run / "parameters.json").write_text(parameters.to_json())
    if units is None:
        units = {"pnp_vbe": [parameters.pnp_vbe.tolist()] * 2,
                 "unit_resistance": [parameters.unit_resistance.tolist()] * 2,
                 "shunt_resistance": [parameters.shunt_resistance.tolist()] * 2,
                 "step_resistance": [parameters.step_resistance.tolist()] * 2}
    (run / "units.json").write_text(json.dumps(units) if isinstance(units, dict) else units)


class Drawer(unittest.TestCase):
    def test_draws_keep_the_observed_sigma(self):
        generator = numpy.random.default_rng(1)
        observed = generator.normal(0.0, 2e-3, size=(400, 3)) * numpy.array([1.0, 2.0, 0.0])
        draws = trim_yield.drawer(observed, numpy.random.default_rng(2))(4000)
        self.assertAlmostEqual(draws[:, 0].std() / 2e-3, 1.0, delta=0.08)
        self.assertAlmostEqual(draws[:, 1].std() / 4e-3, 1.0, delta=0.08)
        self.assertEqual(draws[:, 2].std(), 0.0)


class Runs(unittest.TestCase):
    def test_no_spread_gives_the_typical_part(self):
        folder = Path(tempfile.mkdtemp())
        for name in ("tt", "tt_sample_1", "tt_sample_2"):
            write_run(folder, name, ideal_parameters())
        results = trim_yield.simulate(*trim_yield.runs(folder), parts=3, seed=1)
        self.assertEqual(len({result["code"] for result in results}), 1)
        self.assertAlmostEqual(results[0]["error_pct"], results[2]["error_pct"], delta=1e-9)

    def test_no_spread_gives_the_typical_part_in_each_mode(self):
        folder = Path(tempfile.mkdtemp())
        for name in ("tt", "tt_sample_1", "tt_sample_2"):
            write_run(folder, name, light_correction())
        nominal, samples = trim_yield.runs(folder)
        for corrected in (False, True):
            results = trim_yield.simulate(nominal, samples, parts=2, seed=1, corrected=corrected)
            self.assertAlmostEqual(results[0]["error_pct"], results[1]["error_pct"], delta=1e-9)

    def test_sink_spread_moves_only_the_corrected_parts(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", light_correction())
        write_run(folder, "tt_sample_1", light_correction(sink=0.065))
        write_run(folder, "tt_sample_2", light_correction(sink=0.085))
        nominal, samples = trim_yield.runs(folder)
        off = trim_yield.simulate(nominal, samples, parts=4, seed=1)
        on = trim_yield.simulate(nominal, samples, parts=4, seed=1, corrected=True)
        self.assertEqual(len({round(result["untrimmed"], 12) for result in off}), 1)
        self.assertGreater(len({round(result["untrimmed"], 9) for result in on}), 1)

    def test_corrected_mode_without_the_tables_fails(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", light_correction())
        write_run(folder, "tt_sample_1", ideal_parameters())
        with self.assertRaises(MeasurementError):
            trim_yield.simulate(*trim_yield.runs(folder), parts=1, seed=1, corrected=True)

    def test_missing_samples_fail(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", ideal_parameters())
        with self.assertRaises(MeasurementError):
            trim_yield.runs(folder)

    def test_garbled_units_fail(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", ideal_parameters())
        write_run(folder, "tt_sample_1", ideal_parameters(), units='{"pnp_vbe": [[1, 2')
        with self.assertRaises(MeasurementError):
            trim_yield.runs(folder)

    def test_units_without_a_table_fail(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", ideal_parameters())
        write_run(folder, "tt_sample_1", ideal_parameters(), units={"pnp_vbe": []})
        nominal, samples = trim_yield.runs(folder)
        with self.assertRaises(MeasurementError):
            trim_yield.unit_deviations(nominal, samples)


if __name__ == "__main__":
    unittest.main()


class Sources(unittest.TestCase):
    def test_mirror_spread_lands_on_p3_alone(self):
        # with no shunt, Vref = VBE3 + I3 R, so a ratio error d moves it by (I3 R + VT) d
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", ideal_parameters())
        for name, scale in (("tt_sample_1", 1.01), ("tt_sample_2", 0.99)):
            write_run(folder, name, ideal_parameters(p3_ratio=numpy.full((3, COUNT), OUTPUT_SHARE * scale)))
        nominal, samples = trim_yield.runs(folder)
        sources = trim_yield.untrimmed_sources(nominal, samples, parts=1000, seed=1)
        point = model.operating_point(nominal[0], 27.0, 1.8)
        vt = BOLTZMANN_OVER_Q * 300.15
        expected = (point["vref"] - point["e3"] + vt) / model.NOMINAL * 0.01 * numpy.sqrt(2) * 100
        self.assertAlmostEqual(sources["P3 against P2"] / expected, 1.0, delta=0.08)
        for name, sigma in sources.items():
            if name != "P3 against P2":
                self.assertLess(sigma, 1e-9, name)

    def test_one_sample_fails(self):
        folder = Path(tempfile.mkdtemp())
        write_run(folder, "tt", ideal_parameters())
        write_run(folder, "tt_sample_1", ideal_parameters())
        with self.assertRaises(MeasurementError):
            trim_yield.untrimmed_sources(*trim_yield.runs(folder), parts=10, seed=1)
