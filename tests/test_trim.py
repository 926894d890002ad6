import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

from bgr import measure, ngspice, phases, trim

KELVIN = 300.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(measure.DENSITY_RATIO)
# drops read with a 1:8 pnp ratio, scaled with ln N to the core's ratio
SCALE = math.log(measure.DENSITY_RATIO) / math.log(8)

# two points of four vectors, as ngspice writes them with filetype=ascii
RAW = """Title: * taps
Date: Wed Dec 23 15:52:56  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(vref)\tvoltage
\t2\tv(xtop.gate)\tvoltage
\t3\tv(m.xtop.xamp.x1.msky130_fd_pr__nfet_01v8#body)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.202000000000000e+00
\t1.172000000000000e+00
\t0.000000000000000e+00
 1\t1.800000000000000e+00
\t1.203000000000000e+00
\t1.171000000000000e+00
\t1.000000000000000e-03
"""


def solution(**extra):
    found = {f"v({node})": numpy.array([0.5, 0.6]) for node in phases.KEY_NODES}
    found.update(extra)
    return found


def printed(shift=0.0):
    """Values as the sweep decks print them: Vref rising with the grid index, the drop on R1 at VT ln N."""
    values = {}
    for supply in trim.SUPPLIES:
        for index, temperature in enumerate(trim.temperatures(supply)):
            values[trim.point_name("vref", supply, index)] = 1.19 + 1e-4 * index + shift
            values[trim.point_name("r1", supply, index)] = measure.BOLTZMANN_OVER_Q * (temperature + 273.15) * math.log(measure.DENSITY_RATIO)
    return values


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
        drops = measure.BOLTZMANN_OVER_Q * (temperatures + 273.15) * math.log(measure.DENSITY_RATIO)
        swept = {supply: (temperatures, curve + shift, drops) for supply, shift in ((1.62, -1e-3), (1.8, 0.0), (1.98, 6e-3))}
        taps = 1.16 + 0.0024 * numpy.arange(32)
        found = trim.figures(taps, DROP, 17, swept)
        self.assertAlmostEqual(found["box_ppm"], 3e-3 / curve.mean() / 165 * 1e6, places=6)
        self.assertAlmostEqual(found["err_pct"], 9e-3 / 1.2 * 100, places=6)
        self.assertAlmostEqual(found["untrimmed_pct"], (taps[16] - 1.2) / 1.2 * 100, places=9)
        self.assertEqual(found["code"], 17)
        self.assertAlmostEqual(found["trimmed_v"], taps[17], places=12)
        self.assertAlmostEqual(found["step_pct"], 0.2, places=9)

    def test_each_mode_has_its_target(self):
        temperatures = numpy.arange(-40, 126, 5.0)
        drops = measure.BOLTZMANN_OVER_Q * (temperatures + 273.15) * math.log(measure.DENSITY_RATIO)
        swept = {supply: (temperatures, numpy.full(len(temperatures), 1.2), drops) for supply in trim.SUPPLIES}
        taps = 1.16 + 0.0024 * numpy.arange(32)
        self.assertAlmostEqual(trim.figures(taps, DROP, 17, swept)["trim_target_v"], trim.TARGET, places=12)
        self.assertAlmostEqual(trim.figures(taps, DROP, 17, swept, curve=1)["trim_target_v"], trim.CURVE_TARGET, places=12)
        # the off mode's target sits 2.1 mV above the corrected one's, nearly one step
        taps = 1.2002 + 0.0024 * (numpy.arange(32) - 16)
        self.assertEqual(trim.choose(taps, trim.CURVE_TARGET), 16)
        self.assertEqual(trim.choose(taps, trim.TARGET), 17)

    def test_steps(self):
        taps = 1.16 + 0.0024 * numpy.arange(32)
        found = trim.steps(taps)
        self.assertAlmostEqual(found["step_mv"], 2.4, places=9)
        self.assertAlmostEqual(found["step_pct"], 0.2, places=9)
        self.assertAlmostEqual(found["largest_step_mv"], 2.4, places=9)
        self.assertAlmostEqual(found["range_down_pct"], -3.2, places=9)
        self.assertAlmostEqual(found["range_up_pct"], 3.0, places=9)
        taps[20:] += 1e-3
        self.assertAlmostEqual(trim.steps(taps)["largest_step_mv"], 3.4, places=9)

    def test_dead_core(self):
        temperatures = numpy.arange(-40, 126, 5.0)
        swept = {supply: (temperatures, numpy.full_like(temperatures, 1.2), numpy.zeros_like(temperatures)) for supply in trim.SUPPLIES}
        found = trim.figures(1.16 + 0.0024 * numpy.arange(32), DROP, 17, swept)
        self.assertGreater(found["err_pct"], 1)
        self.assertGreater(found["box_ppm"], 50)

    def test_no_sweep_fails(self):
        self.assertEqual(trim.figures(1.16 + 0.0024 * numpy.arange(32), DROP, 17, {})["box_ppm"], 1e6)


class Solution(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "taps.raw").write_text(text)
        return folder / "taps.raw"

    def test_read(self):
        found = measure.read_solution(self.write(RAW))
        numpy.testing.assert_allclose(found["v(vref)"], [1.202, 1.203])
        numpy.testing.assert_allclose(found["v(xtop.gate)"], [1.172, 1.171])
        numpy.testing.assert_allclose(found["v(v-sweep)"], [0.0, 1.8])

    def test_garbled_raw_fails(self):
        broken = [RAW.replace("No. Points: 2", "No. Points: 3"),
                  RAW.replace("\t1.171000000000000e+00\n", ""),
                  RAW.replace("1.172000000000000e+00", "1.17.2"),
                  RAW.replace(" 1\t1.8", " 0\t1.8"),
                  RAW.replace("Flags: real", "Flags: complex"),
                  RAW.replace("\t2\tv(xtop.gate)", "\t7\tv(xtop.gate)"),
                  RAW.replace("1.203000000000000e+00", "nan"),
                  RAW.split("Values:")[0]]
        for text in broken:
            with self.assertRaises(measure.MeasurementError):
                measure.read_solution(self.write(text))
        with self.assertRaises(measure.MeasurementError):
            measure.read_solution(Path(tempfile.mkdtemp()) / "taps.raw")

    def test_nodesets_take_their_point(self):
        lines = phases.nodesets(solution(**{"v(xtop.gate)": numpy.array([1.17, 0.98])}), 1)
        self.assertIn(".nodeset v(xtop.gate)=0.98", lines)
        self.assertIn(".nodeset v(vref)=0.6", lines)
        lines = phases.nodesets(solution(**{"v(xtop.gate)": numpy.array([1.17, 0.98])}), 0)
        self.assertIn(".nodeset v(xtop.gate)=1.17", lines)

    def test_nodesets_skip_inputs_and_device_nodes(self):
        lines = phases.nodesets(solution(**{"v(vdd)": numpy.array([1.8, 1.8]), "v(trim4)": numpy.array([1.8, 1.8]),
                                          "v(m.xtop.x1.msky130_fd_pr__nfet_01v8#body)": numpy.array([0.0, 0.0]),
                                          "i(vdd)": numpy.array([1e-5, 1e-5])}), 0)
        self.assertEqual(len(lines), len(phases.KEY_NODES))
        self.assertFalse([line for line in lines if "#" in line or "vdd" in line or "trim4" in line])

    def test_nodesets_need_the_core(self):
        found = solution()
        del found["v(xtop.gate)"]
        with self.assertRaises(measure.MeasurementError):
            phases.nodesets(found, 0)


class Started(unittest.TestCase):
    def taps(self, phase0, phase1, drops, bypass=(0.0, 0.0)):
        printed = {}
        for phase, centre in enumerate((phase0, phase1)):
            printed |= {f"tap{code}_phase{phase}": centre + (code - 16) * 2.4e-3 for code in range(32)}
            printed |= {f"r1_phase{phase}": drops[phase], f"bypass_phase{phase}": bypass[phase],
                        f"idd_phase{phase}": 0.389e-3 * drops[phase]}
        return trim.tap_points(printed)

    def test_large_raw_offset_part_is_judged_on_the_mean(self):
        # a 2.6 mV raw offset: 1.2386 and 1.1852 V at code 16, 57.0 and 51.9 mV on R1, mean 1.2119 V
        for points in (self.taps(1.2386, 1.1852, (57.0e-3 * SCALE, 51.9e-3 * SCALE)),
                       self.taps(1.1852, 1.2386, (51.9e-3 * SCALE, 57.0e-3 * SCALE))):
            self.assertTrue(measure.started(points, KELVIN))
            self.assertEqual(measure.pair_faults(points, KELVIN), [])

    def test_false_point_at_27_c_is_found(self):
        points = self.taps(1.2038, 1.2065, (DROP, DROP - 2e-3), bypass=(0.0, 2.35e-3))
        self.assertTrue(measure.started(points, KELVIN))
        self.assertTrue(measure.pair_faults(points, KELVIN))

    def test_tap_deck_carries_the_second_phase_in_either_direction(self):
        lines = trim.tap_deck(0)
        self.assertIn("dc vphase 0 1.8 1.8", lines)
        self.assertIn("let tap16_phase1 = v(xtop.xtrim.tap16)[1]", lines)
        self.assertIn("write taps.raw", lines)
        lines = trim.tap_deck(1)
        self.assertIn("dc vphase 1.8 0 -1.8", lines)
        self.assertIn("let tap16_phase1 = v(xtop.xtrim.tap16)[0]", lines)
        self.assertIn("let bypass_phase0 = v(xtop.vtap)[1] - v(vref)[1]", lines)
        self.assertIn("write taps_from_phase1.raw", lines)


class Decks(unittest.TestCase):
    def test_grid(self):
        self.assertEqual(list(trim.temperatures(1.8)), list(range(-40, 126, 15)))
        self.assertEqual(list(trim.temperatures(1.62)), [-40, -7, 26, 59, 92, 125])
        self.assertEqual(trim.temperatures(1.8)[trim.middle(1.8)], 20)
        self.assertEqual(trim.temperatures(1.98)[trim.middle(1.98)], 26)

    def test_hot_deck_reads_each_point_at_its_temperature(self):
        lines, names = trim.hot_deck(18, 1, 1.8, solution(), 1)
        self.assertIn("dc temp 20 125 15", lines)
        self.assertIn("let vref_1p8_4 = v(vref)[0]", lines)
        self.assertIn("let vref_1p8_11 = v(vref)[7]", lines)
        self.assertEqual(names[:2], ["vref_1p8_4", "r1_1p8_4"])
        self.assertIn("write point_1p8_4_phase1.raw", lines)
        # the other supplies start halfway from 1.8 V, with the inputs at the same supply
        self.assertIn("alter vdd dc=1.71", lines)
        self.assertIn("alter vphase dc=1.71", lines)
        self.assertIn("write start_1p62_phase1.raw", lines)
        self.assertIn("alter vtrim1 dc=1.89", lines)
        self.assertIn("alter vtrim0 dc=0.0", lines)
        self.assertIn(".param supply=1.8 phase_select=1", lines)
        self.assertNotIn(".nodeset v(vref)=1.2 v(xtop.vtap)=1.2", lines)

    def test_walk_deck_solves_its_own_point(self):
        lines, names = trim.walk_deck(18, 0, 1.62, solution(), 0)
        self.assertEqual(names, ["vref_1p62_0", "r1_1p62_0", "bypass_1p62_0", "idd_1p62_0"])
        self.assertLess(lines.index("option temp=-40"), lines.index("op"))
        self.assertIn("let vref_1p62_0 = v(vref)", lines)
        self.assertIn("write point_1p62_0_phase0.raw", lines)
        self.assertIn(".nodeset v(vref)=0.5", lines)
        self.assertNotIn("dc temp", " ".join(lines))


class Curves(unittest.TestCase):
    def test_known_answer(self):
        found = trim.curves([printed(), printed(2e-3)])
        grid, volts, drops = found[1.8]
        self.assertEqual(list(grid), list(range(-40, 126, 15)))
        numpy.testing.assert_allclose(volts, 1.191 + 1e-4 * numpy.arange(12))
        numpy.testing.assert_allclose(drops, measure.BOLTZMANN_OVER_Q * (grid + 273.15) * math.log(measure.DENSITY_RATIO))
        self.assertEqual(len(found[1.62][1]), 6)

    def test_order_follows_the_index(self):
        values = printed()
        values["vref_1p8_0"], values["vref_1p8_11"] = values["vref_1p8_11"], values["vref_1p8_0"]
        volts = trim.curves([values, values])[1.8][1]
        self.assertGreater(volts[0], volts[-1])

    def test_missing_point_fails(self):
        values = printed()
        del values["r1_1p62_3"]
        with self.assertRaises(measure.MeasurementError):
            trim.curves([printed(), values])
        with self.assertRaises(measure.MeasurementError):
            trim.curves([printed()])


class Runs(unittest.TestCase):
    def test_transient_fallback_fails(self):
        folder = Path(tempfile.mkdtemp())
        for text, fails in (("Note: Starting dynamic gmin stepping\nvref_1p8_0 = 1.2\n", False),
                            ("Note: Transient op started\nNote: Transient op finished successfully\n", True)):
            (folder / "walk.log").write_text(text)
            with mock.patch.object(ngspice, "run", return_value=folder / "walk.log"):
                if fails:
                    with self.assertRaises(measure.MeasurementError):
                        trim.solved("walk", [])
                else:
                    self.assertEqual(trim.solved("walk", []), folder / "walk.log")


if __name__ == "__main__":
    unittest.main()
