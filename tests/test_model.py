import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy

from bgr import model
from bgr.measure import BOLTZMANN_OVER_Q, MeasurementError

TEMPERATURES = numpy.arange(-40.0, 125.0 + 1e-6, 15.0)
CURRENTS = numpy.geomspace(0.02e-6, 20e-6, 50)
SATURATION = 1e-17
UNIT = 4330.0
# P3 has one leg to P1's and P2's two
OUTPUT_SHARE = 0.5


def ideal_parameters(**changes):
    """Ideal pnp units (VBE = VT ln(I / IS)), resistors with no tempco, unity mirror and no offset."""
    kelvin = TEMPERATURES[:, None] + 273.15
    tables = {
        "temperature": TEMPERATURES,
        "pnp_current": CURRENTS,
        "pnp_vbe": BOLTZMANN_OVER_Q * kelvin * numpy.log(CURRENTS[None, :] / SATURATION),
        "unit_resistance": numpy.full(len(TEMPERATURES), UNIT),
        "shunt_resistance": numpy.full(len(TEMPERATURES), 1e12),
        "step_resistance": numpy.full(len(TEMPERATURES), UNIT * 3 / 17),
        "supply": numpy.array([1.62, 1.8, 1.98]),
        "p1_ratio": numpy.ones((3, len(TEMPERATURES))),
        "p3_ratio": numpy.full((3, len(TEMPERATURES)), OUTPUT_SHARE),
        "amplifier_offset": numpy.zeros((3, len(TEMPERATURES))),
    }
    tables.update(changes)
    return model.Parameters(**tables)


def ptat_current(temperature, offset=0.0):
    return (BOLTZMANN_OVER_Q * (temperature + 273.15) * math.log(model.Q2_UNITS / model.Q1_UNITS) - offset) / (model.R1_UNITS * UNIT)


class CoreEquations(unittest.TestCase):
    def test_ideal_core_gives_vt_ln8_over_r1(self):
        point = model.operating_point(ideal_parameters(), 27.0, 1.8)
        self.assertAlmostEqual(point["i2"], ptat_current(27.0), delta=1e-12)
        self.assertAlmostEqual(point["ea"], point["eb"], delta=1e-9)

    def test_output_is_vbe3_plus_ptat_drop(self):
        point = model.operating_point(ideal_parameters(), 27.0, 1.8, code=10)
        current = OUTPUT_SHARE * ptat_current(27.0)
        vbe3 = BOLTZMANN_OVER_Q * 300.15 * math.log(current / 2 / SATURATION)
        self.assertAlmostEqual(point["vref"], vbe3 + current * UNIT * (36 + 10 * 3 / 17), delta=2e-6)

    def test_offset_on_eb_raises_the_current(self):
        # V(EB) - V(EA) of +1 mV adds 1 mV to the drop on R1
        point = model.operating_point(ideal_parameters(amplifier_offset=numpy.full((3, 12), 1e-3)), 27.0, 1.8)
        self.assertAlmostEqual(point["i2"], ptat_current(27.0, -1e-3), delta=1e-12)
        self.assertAlmostEqual(point["eb"] - point["ea"], 1e-3, delta=1e-9)

    def test_p3_ratio_scales_the_output_branch(self):
        nominal = model.operating_point(ideal_parameters(), 27.0, 1.8)
        doubled = model.operating_point(ideal_parameters(p3_ratio=numpy.full((3, 12), 2 * OUTPUT_SHARE)), 27.0, 1.8)
        self.assertAlmostEqual(doubled["i3"], 2 * nominal["i3"], delta=1e-12)
        self.assertAlmostEqual(doubled["vref"] - doubled["e3"], 2 * (nominal["vref"] - nominal["e3"]), delta=1e-7)

    def test_q2_units_set_the_ratio(self):
        drawn = model.operating_point(ideal_parameters(), 27.0, 1.8)
        original = model.Q2_UNITS
        try:
            model.Q2_UNITS = original - 1
            fewer = model.operating_point(ideal_parameters(), 27.0, 1.8)
        finally:
            model.Q2_UNITS = original
        expected = math.log(original / model.Q1_UNITS) / math.log((original - 1) / model.Q1_UNITS)
        self.assertAlmostEqual(drawn["i2"] / fewer["i2"], expected, delta=1e-6)

    def test_code_adds_one_step_each(self):
        low = model.operating_point(ideal_parameters(), 27.0, 1.8, code=3)["vref"]
        high = model.operating_point(ideal_parameters(), 27.0, 1.8, code=4)["vref"]
        self.assertAlmostEqual(high - low, OUTPUT_SHARE * ptat_current(27.0) * UNIT * 3 / 17, delta=1e-9)

    def test_shunt_takes_vbe3_over_rs(self):
        shunt = 500e3 / model.RS_UNITS
        point = model.operating_point(ideal_parameters(shunt_resistance=numpy.full(12, shunt)), 27.0, 1.8)
        self.assertAlmostEqual(point["q3_current"], point["i3"] - point["e3"] / 500e3, delta=1e-15)
        self.assertLess(point["q3_current"], point["i3"])

    def test_supply_interpolates_between_tables(self):
        offsets = numpy.array([numpy.zeros(12), numpy.full(12, 1e-3), numpy.full(12, 2e-3)])
        parameters = ideal_parameters(amplifier_offset=offsets)
        self.assertAlmostEqual(parameters.at("amplifier_offset", 27.0, 1.71), 0.5e-3, delta=1e-12)
        self.assertGreater(model.supply_gain(parameters), 0)

    def test_box_of_a_straight_line(self):
        volts = 1.2 + 1e-5 * (TEMPERATURES - TEMPERATURES[0])
        self.assertAlmostEqual(model.box_ppm(TEMPERATURES, volts), 1.65e-3 / (volts.mean() * 165) * 1e6, delta=1e-9)


def corrected_parameters(join=0.5, sink=0.075, **changes):
    """Ideal parameters with the correction's tables: R0 and Rc without tempco, fixed sink and join."""
    flat = numpy.ones(len(TEMPERATURES))
    tables = {"r0_resistance": 82e3 * flat, "rc_resistance": 43e3 * flat, "sink_voltage": sink * flat,
              "join_voltage": join * flat}
    return ideal_parameters(**{**tables, **changes})


class CorrectionEquations(unittest.TestCase):
    def drawn(self, volts, join=0.5, sink=0.075):
        return (volts - sink) / (model.R0_UNITS * 82e3) + (volts - join) / 43e3

    def test_correction_adds_its_current_to_p2(self):
        point = model.operating_point(corrected_parameters(), 27.0, 1.8, corrected=True)
        # P1 = P2 and EA = EB, so Q1 and Q2 carry the same current and the loop stays VT ln(ratio) / R1
        self.assertAlmostEqual(point["q2_current"], ptat_current(27.0), delta=1e-12)
        self.assertAlmostEqual(point["i2"] - point["q2_current"], self.drawn(point["eb"]), delta=1e-13)
        self.assertAlmostEqual(point["i3"], OUTPUT_SHARE * point["i2"], delta=1e-13)

    def test_join_above_the_emitters_returns_current(self):
        high = model.operating_point(corrected_parameters(join=0.9), 27.0, 1.8, corrected=True)
        self.assertLess(high["i2"] - high["q2_current"], self.drawn(high["eb"], join=0.5))
        self.assertAlmostEqual(high["i2"] - high["q2_current"], self.drawn(high["eb"], join=0.9), delta=1e-13)

    def test_correction_off_ignores_its_tables(self):
        off = model.operating_point(corrected_parameters(), 27.0, 1.8)
        plain = model.operating_point(ideal_parameters(), 27.0, 1.8)
        self.assertAlmostEqual(off["vref"], plain["vref"], delta=1e-12)
        self.assertGreater(model.operating_point(corrected_parameters(), 27.0, 1.8, corrected=True)["vref"],
                           plain["vref"] + 1e-3)

    def test_correction_needs_its_tables(self):
        with self.assertRaises(MeasurementError):
            model.operating_point(ideal_parameters(), 27.0, 1.8, corrected=True)

    def test_tables_come_all_or_none(self):
        with self.assertRaises(MeasurementError):
            ideal_parameters(r0_resistance=numpy.full(len(TEMPERATURES), 82e3))

    def test_resistance_must_be_positive(self):
        with self.assertRaises(MeasurementError):
            corrected_parameters(rc_resistance=numpy.zeros(len(TEMPERATURES)))


class ParameterFile(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "parameters.json"
        path.write_text(text)
        return path

    def test_round_trip(self):
        parameters = ideal_parameters()
        loaded = model.load(self.write(parameters.to_json()))
        self.assertAlmostEqual(model.curve(loaded, 16, 1.8)[5], model.curve(parameters, 16, 1.8)[5], delta=1e-12)

    def test_round_trip_keeps_the_correction(self):
        parameters = corrected_parameters()
        loaded = model.load(self.write(parameters.to_json()))
        self.assertTrue(loaded.has_correction)
        self.assertAlmostEqual(model.curve(loaded, 16, 1.8, corrected=True)[5],
                               model.curve(parameters, 16, 1.8, corrected=True)[5], delta=1e-12)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            model.load(Path(tempfile.mkdtemp()) / "parameters.json")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasurementError):
            model.load(self.write('{"temperature": [1, 2'))

    def test_missing_table_fails(self):
        found = json.loads(ideal_parameters().to_json())
        del found["p3_ratio"]
        with self.assertRaises(MeasurementError):
            model.load(self.write(json.dumps(found)))

    def test_wrong_shape_fails(self):
        found = json.loads(ideal_parameters().to_json())
        found["unit_resistance"] = found["unit_resistance"][:-1]
        with self.assertRaises(MeasurementError):
            model.load(self.write(json.dumps(found)))

    def test_text_in_a_table_fails(self):
        found = json.loads(ideal_parameters().to_json())
        found["amplifier_offset"][0][3] = "nan volts"
        with self.assertRaises(MeasurementError):
            model.load(self.write(json.dumps(found)))

    def test_current_outside_the_table_fails(self):
        with self.assertRaises(MeasurementError):
            ideal_parameters().vbe(30e-6, 27.0)


if __name__ == "__main__":
    unittest.main()
