import unittest

import numpy

from bgr import model_bench
from bgr.measure import MeasurementError

COUNT = len(model_bench.TEMPERATURES)


def amplifier_solution(offset=20e-6, p1=3.0e-6, p2=3.0e-6, p3=2.97e-6):
    return {"v(difference)": numpy.full(COUNT, offset), "i(vea_sense)": numpy.full(COUNT, p1),
            "i(veb_sense)": numpy.full(COUNT, p2), "i(votop_sense)": numpy.full(COUNT, p3)}


class Balance(unittest.TestCase):
    def test_ratios_over_p2(self):
        offsets, p1, p3 = model_bench.balance(amplifier_solution(p1=3.03e-6), numpy.full(COUNT, 3.0e-6), 0)
        self.assertAlmostEqual(p1[0], 1.01, delta=1e-12)
        self.assertAlmostEqual(p3[0], 0.99, delta=1e-12)
        self.assertAlmostEqual(offsets[0], 20e-6, delta=1e-15)

    def test_p2_off_its_target_fails(self):
        with self.assertRaises(MeasurementError):
            model_bench.balance(amplifier_solution(p2=3.1e-6), numpy.full(COUNT, 3.0e-6), 1)

    def test_missing_vector_fails(self):
        solution = amplifier_solution()
        del solution["i(votop_sense)"]
        with self.assertRaises(MeasurementError):
            model_bench.balance(solution, numpy.full(COUNT, 3.0e-6), 0)

    def test_short_sweep_fails(self):
        solution = {name: values[:-1] for name, values in amplifier_solution().items()}
        with self.assertRaises(MeasurementError):
            model_bench.balance(solution, numpy.full(COUNT, 3.0e-6), 0)

    def test_phases_give_eb_minus_ea(self):
        # phase 1 balances at +30 uV on INP (EB), phase 2 at -10 uV on INP (EA): EB - EA is +30 and +10
        first = model_bench.balance(amplifier_solution(offset=30e-6), numpy.full(COUNT, 3.0e-6), 0)
        second = model_bench.balance(amplifier_solution(offset=-10e-6), numpy.full(COUNT, 3.0e-6), 1)
        self.assertAlmostEqual(((first[0] - second[0]) / 2)[0], 20e-6, delta=1e-15)


class Units(unittest.TestCase):
    def solution(self):
        points = COUNT * len(model_bench.PNP_CURRENTS)
        found = {f"v(e{unit})": numpy.linspace(0.5, 0.8, points) for unit in range(model_bench.PNP_SPREAD_UNITS)}
        for kind, count in model_bench.RESISTOR_SPREAD_UNITS.items():
            found.update({f"i(v{kind}{unit})": numpy.full(points, -1 / 4000.0) for unit in range(count)})
        return found

    def test_tables_and_resistance(self):
        vbe, resistances = model_bench.read_units(self.solution())
        self.assertEqual(vbe.shape, (model_bench.PNP_SPREAD_UNITS, COUNT, len(model_bench.PNP_CURRENTS)))
        self.assertAlmostEqual(resistances["unit"][0][0], 4000.0, delta=1e-9)

    def test_partial_sweep_fails(self):
        solution = {name: values[:-1] for name, values in self.solution().items()}
        with self.assertRaises(MeasurementError):
            model_bench.read_units(solution)

    def test_missing_unit_fails(self):
        solution = self.solution()
        del solution["v(e3)"]
        with self.assertRaises(MeasurementError):
            model_bench.read_units(solution)


class Correction(unittest.TestCase):
    def solution(self):
        return {"v(xcurve.sink)": numpy.linspace(0.07, 0.08, COUNT), "v(xcurve.join)": numpy.linspace(0.75, 0.45, COUNT)}

    def test_sink_and_join_in_order(self):
        found = model_bench.correction_read(self.solution())
        self.assertAlmostEqual(found["sink_voltage"][0], 0.07, delta=1e-12)
        self.assertAlmostEqual(found["join_voltage"][-1], 0.45, delta=1e-12)

    def test_missing_or_short_run_fails(self):
        solution = self.solution()
        del solution["v(xcurve.join)"]
        with self.assertRaises(MeasurementError):
            model_bench.correction_read(solution)
        with self.assertRaises(MeasurementError):
            model_bench.correction_read({name: values[:-1] for name, values in self.solution().items()})

    def test_deck_switches_the_block_on(self):
        points = {name: numpy.full(COUNT, value) for name, value in (("ea", 0.7), ("eb", 0.7), ("otop", 1.3), ("i2", 6e-6))}
        deck = "\n".join(model_bench.correction_deck(1.8, points))
        self.assertIn("xcurve VDD 0 GATE CA CB CURVE_EN bgr_curve", deck)
        self.assertIn("vcurve_en CURVE_EN 0 dc 1.8", deck)
        self.assertEqual(deck.count(".control"), 1)


if __name__ == "__main__":
    unittest.main()
