import math
import unittest

import numpy

from bgr import measure, trim

KELVIN = 300.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(8)


class Trim(unittest.TestCase):
    def test_nearest_code(self):
        taps = 1.16 + 0.0024 * numpy.arange(32)
        self.assertEqual(trim.choose(taps, target=1.2), 17)
        self.assertEqual(trim.choose(taps, target=1.0), 0)
        self.assertEqual(trim.choose(taps, target=1.3), 31)

    def test_falling_taps_fail(self):
        with self.assertRaises(measure.MeasurementError):
            trim.choose(1.2 - 0.0024 * numpy.arange(32))

    def test_figures(self):
        temperatures = numpy.arange(-40, 126, 5.0)
        curve = 1.2 + 3e-3 * (1 - ((temperatures - 45) / 85) ** 2)
        drops = measure.BOLTZMANN_OVER_Q * (temperatures + 273.15) * math.log(8)
        swept = {supply: (temperatures, curve + shift, drops) for supply, shift in ((1.62, -1e-3), (1.8, 0.0), (1.98, 6e-3))}
        taps = 1.16 + 0.0024 * numpy.arange(32)
        found = trim.figures(taps, DROP, 17, swept)
        self.assertAlmostEqual(found["box_ppm"], 3e-3 / curve.mean() / 165 * 1e6, places=6)
        self.assertAlmostEqual(found["err_pct"], 9e-3 / 1.2 * 100, places=6)
        self.assertAlmostEqual(found["untrimmed_pct"], (taps[16] - 1.2) / 1.2 * 100, places=9)
        self.assertEqual(found["code"], 17)

    def test_dead_core(self):
        temperatures = numpy.arange(-40, 126, 5.0)
        swept = {supply: (temperatures, numpy.full_like(temperatures, 1.2), numpy.zeros_like(temperatures)) for supply in trim.SUPPLIES}
        found = trim.figures(1.16 + 0.0024 * numpy.arange(32), DROP, 17, swept)
        self.assertGreater(found["err_pct"], 1)
        self.assertGreater(found["box_ppm"], 50)


if __name__ == "__main__":
    unittest.main()
