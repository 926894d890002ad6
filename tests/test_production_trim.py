import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import numpy

from bgr import production_trim
from bgr.measure import MeasurementError
from tests.test_model import corrected_parameters, ideal_parameters

TEMPERATURES = numpy.arange(-40.0, 125.0 + 1e-6, 15.0)
STEP = 2.5e-3


def flat_plan(bottom=1.16, step=STEP):
    """A part whose Vref is flat over temperature and supply: 1.200 V at code 16."""
    shape = (3, len(TEMPERATURES))
    return production_trim.Plan(TEMPERATURES, numpy.array([1.62, 1.8, 1.98]), numpy.full(shape, bottom),
                                numpy.full(shape, step))


def part(shift=0.0, step=STEP):
    """Readings of a part that is the flat one moved by a constant shift, with its own step."""
    return lambda code: 1.16 + 16 * STEP + shift + (code - 16) * step


class Choice(unittest.TestCase):
    def test_typical_reading_keeps_the_centre(self):
        self.assertEqual(production_trim.choose(flat_plan(), {16: 1.200})[0], 16)

    def test_high_part_moves_down_by_its_ptat_shift(self):
        # 5 mV high at 27 C is 3.9 to 6.6 mV over the range, centred two steps down
        self.assertEqual(production_trim.choose(flat_plan(), {16: 1.205})[0], 14)

    def test_twice_the_shift_moves_twice_as_far(self):
        self.assertEqual(production_trim.choose(flat_plan(), {16: 1.210})[0], 12)

    def test_low_part_moves_up(self):
        self.assertEqual(production_trim.choose(flat_plan(), {16: 1.195})[0], 18)

    def test_second_reading_sets_the_step(self):
        # 6 mV high with a 3 mV step is two codes down, where a 2.5 mV step would make it three
        readings = {16: 1.206, 10: 1.206 - 6 * 3e-3}
        self.assertEqual(production_trim.choose(flat_plan(), readings)[0], 14)

    def test_part_with_a_large_raw_offset_is_trimmed(self):
        # its static phases read 1.2386 and 1.1852 V at code 16; the procedure reads their mean
        code, _ = production_trim.choose(flat_plan(), {16: (1.2386 + 1.1852) / 2})
        self.assertLess(code, 16)

    def test_reading_of_a_dead_part_fails(self):
        with self.assertRaises(MeasurementError):
            production_trim.choose(flat_plan(), {16: 0.02})


class Procedure(unittest.TestCase):
    def test_predicted_code_is_read_and_checked(self):
        result = production_trim.procedure(flat_plan(), part(shift=5e-3))
        self.assertEqual(result["code"], 14)
        self.assertEqual(sorted(result["readings"]), [14, 16])
        self.assertTrue(result["checked"])

    def test_missed_check_reads_once_more(self):
        result = production_trim.procedure(flat_plan(), part(shift=15e-3, step=3e-3))
        self.assertEqual(len(result["readings"]), 3)
        self.assertTrue(result["checked"])
        self.assertEqual(result["code"], 11)


class Meter(unittest.TestCase):
    def test_known_loading(self):
        # 0.24 MOhm against 1 GOhm reads 0.288 mV low at 1.2 V
        self.assertAlmostEqual((1.2 - production_trim.loaded(1.2, 1e9)) * 1e3, 0.288, delta=1e-3)
        self.assertAlmostEqual(production_trim.unloaded(production_trim.loaded(1.2, 1e9), 1e9), 1.2, places=12)
        self.assertGreater(production_trim.unloaded(1.2, 1e9), 1.2)

    def test_loading_moves_the_code_unless_corrected(self):
        moved = 0
        for shift in numpy.arange(-2e-3, 2e-3, 0.05e-3):
            ideal = production_trim.procedure(flat_plan(), part(shift))["code"]
            through_meter = lambda code: production_trim.loaded(part(shift)(code), 1e9)
            moved += production_trim.procedure(flat_plan(), through_meter)["code"] != ideal
            self.assertEqual(production_trim.procedure(flat_plan(), through_meter, meter_ohms=1e9)["code"], ideal)
        self.assertGreater(moved, 0)

    def test_low_meter_resistance_fails(self):
        with self.assertRaises(MeasurementError):
            production_trim.procedure(flat_plan(), part(), meter_ohms=10e6)


class Command(unittest.TestCase):
    def run_main(self, *arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = production_trim.main(list(arguments))
        return code, output.getvalue()

    def test_plan_from_model_parameters(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "parameters.json").write_text(ideal_parameters().to_json())
        plan = production_trim.load_plan(folder / "parameters.json")
        self.assertAlmostEqual(plan.at_trim(plan.step), ideal_parameters().step_resistance[0]
                               * production_trim.model.operating_point(ideal_parameters(), 27.0, 1.8)["i3"], delta=1e-9)

    def test_corrected_plan_follows_the_correction(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "parameters.json").write_text(corrected_parameters().to_json())
        corrected = production_trim.load_plan(folder / "parameters.json", corrected=True)
        plain = production_trim.load_plan(folder / "parameters.json")
        point = production_trim.model.operating_point(corrected_parameters(), 27.0, 1.8, corrected=True)
        # the plan interpolates between 20 and 35 C
        self.assertAlmostEqual(corrected.at_trim(corrected.bottom), point["obot"], delta=5e-5)
        self.assertGreater(corrected.at_trim(corrected.bottom), plain.at_trim(plain.bottom) + 1e-3)

    def test_corrected_plan_needs_the_correction(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "parameters.json").write_text(ideal_parameters().to_json())
        with self.assertRaises(MeasurementError):
            production_trim.load_plan(folder / "parameters.json", corrected=True)
        code, _ = self.run_main("16=1.2", "--meter-ohms", "1e10", "--curve", "--parameters", str(folder / "parameters.json"))
        self.assertEqual(code, 1)

    def test_missing_parameter_file_fails(self):
        code, _ = self.run_main("16=1.2", "--meter-ohms", "1e10", "--parameters", str(Path(tempfile.mkdtemp()) / "none.json"))
        self.assertEqual(code, 1)

    def test_garbled_parameter_file_fails(self):
        path = Path(tempfile.mkdtemp()) / "parameters.json"
        path.write_text("temperature = -40\n")
        code, _ = self.run_main("16=1.2", "--meter-ohms", "1e10", "--parameters", str(path))
        self.assertEqual(code, 1)

    def test_garbled_reading_fails(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            production_trim.main(["16=one point two", "--meter-ohms", "1e10"])

    def test_meter_resistance_is_required_and_bounded(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            production_trim.main(["16=1.2"])
        code, _ = self.run_main("16=1.2", "--meter-ohms", "1e7")
        self.assertEqual(code, 1)
        code, output = self.run_main("16=1.2", "--meter-ohms", "1e10")
        self.assertEqual(code, 0)
        self.assertIn("code = ", output)


if __name__ == "__main__":
    unittest.main()
