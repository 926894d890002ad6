import math
import unittest

from bgr import measure, startup_margin
from bgr.phases import Point, Solution

KELVIN = 233.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(measure.DENSITY_RATIO)


def printed(sense=(540e-9, 520e-9), pull_up=(540e-9, 416e-9), pull_down=(2e-15, 3e-12), decide=(0.017, 0.021),
            reference=(1.190, 1.206), drop=DROP, mirror=4):
    values = {"decide_mirror": mirror}
    for index, phase in enumerate((1, 2)):
        values |= {f"vref_phase{phase}": reference[index], f"r1_phase{phase}": drop,
                   f"decide_phase{phase}": decide[index], f"pull_down_phase{phase}": pull_down[index],
                   f"sense_phase{phase}": sense[index], f"pull_up_phase{phase}": pull_up[index]}
    return values


class StartupMargin(unittest.TestCase):
    def test_known_figures(self):
        found = startup_margin.figures(printed(), KELVIN)
        self.assertAlmostEqual(found["margin_ratio"], 4.0, places=9)
        self.assertAlmostEqual(found["pull_down_pa"], 3.0, places=9)
        self.assertAlmostEqual(found["decide_mv"], 21.0, places=9)
        self.assertEqual((found["vref_phase1_v"], found["vref_phase2_v"]), (1.190, 1.206))

    def test_worse_phase_either_order(self):
        found = startup_margin.figures(printed(sense=(520e-9, 540e-9), pull_up=(416e-9, 540e-9),
                                               pull_down=(3e-12, 2e-15), decide=(0.021, 0.017)), KELVIN)
        self.assertAlmostEqual(found["margin_ratio"], 4.0, places=9)
        self.assertAlmostEqual(found["pull_down_pa"], 3.0, places=9)
        self.assertAlmostEqual(found["decide_mv"], 21.0, places=9)

    def test_ratio_is_mirrored_sense_over_pull_up(self):
        found = startup_margin.figures(printed(sense=(135e-9, 104e-9), pull_up=(540e-9, 520e-9), mirror=1), KELVIN)
        self.assertAlmostEqual(found["margin_ratio"], 0.2, places=9)
        found = startup_margin.figures(printed(mirror=2), KELVIN)
        self.assertAlmostEqual(found["margin_ratio"], 2.0, places=9)

    def test_no_mirror_fails(self):
        for mirror in (0, -4):
            with self.assertRaises(measure.MeasurementError):
                startup_margin.figures(printed(mirror=mirror), KELVIN)

    def test_swapped_sign_fails(self):
        for name in ("sense", "pull_up"):
            with self.assertRaises(measure.MeasurementError):
                startup_margin.figures(printed(**{name: (540e-9, -520e-9)}), KELVIN)

    def test_dead_reference_has_no_margin(self):
        found = startup_margin.figures(printed(reference=(0.0, 0.0), drop=0.0), KELVIN)
        self.assertEqual(found["margin_ratio"], 0.0)

    def solution(self, values):
        points = {}
        for phase in (0, 1):
            found = {"decide_mirror": values["decide_mirror"], f"bypass_phase{phase}": 0.0, f"idd_phase{phase}": 15e-6}
            found |= {f"{quantity}_phase{phase}": values[f"{quantity}_phase{phase + 1}"]
                      for quantity in startup_margin.QUANTITIES if f"{quantity}_phase{phase + 1}" in values}
            points[phase] = Point(phase, None, f"margin_phase{phase}.raw", found)
        return Solution(points, [])

    def test_solution_reads_in_phase_order(self):
        found = startup_margin.from_solution(self.solution(printed()), KELVIN)
        self.assertAlmostEqual(found["margin_ratio"], 4.0, places=9)
        self.assertEqual((found["vref_phase1_v"], found["vref_phase2_v"]), (1.190, 1.206))

    def test_missing_result_fails(self):
        values = printed()
        del values["pull_up_phase2"]
        with self.assertRaises(KeyError):
            startup_margin.from_solution(self.solution(values), KELVIN)

    def test_deck_probes_the_decision(self):
        lines = startup_margin.deck(1.98)(1, "margin_phase1.raw", None)
        self.assertIn("let decide_phase1 = v(xtop.xstart.decide)", lines)
        self.assertIn("let pull_up_phase1 = @r.xtop.xstart.xrup.rend1[i]", lines)
        self.assertLess(lines.index("op"), lines.index("let decide_mirror = 4"))


if __name__ == "__main__":
    unittest.main()
