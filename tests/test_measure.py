import math
import tempfile
import unittest
from pathlib import Path

import numpy

from bgr import measure


class PeriodMeans(unittest.TestCase):
    def test_sine_averages_to_its_offset(self):
        time = numpy.linspace(0, 20e-6, 4001)
        value = 1.2 + 0.01 * numpy.sin(2 * math.pi * time / 2e-6)
        means = measure.period_means(time, value, 5)
        self.assertTrue(numpy.allclose(means, 1.2, atol=1e-9))

    def test_uneven_steps_and_a_square_wave(self):
        edges = numpy.arange(1, 8) * 1e-6
        time = numpy.unique(numpy.concatenate((numpy.linspace(0, 8e-6, 37), edges - 1e-13, edges + 1e-13)))
        value = numpy.where(numpy.floor(time / 1e-6) % 2 == 0, 1.0, 0.0)
        # high from 0.5 to 1 us and from 2 to 2.5 us
        self.assertAlmostEqual(measure.window_mean(time, value, 0.5e-6, 2.5e-6), 0.5, places=6)
        self.assertAlmostEqual(measure.window_mean(time, value, 0.5e-6, 1.5e-6), 0.5, places=6)
        self.assertAlmostEqual(measure.window_mean(time, value, 0.25e-6, 1.0e-6), 1.0, places=6)

    def test_oldest_first(self):
        time = numpy.linspace(0, 10e-6, 1001)
        means = measure.period_means(time, time, 3)
        self.assertTrue(numpy.allclose(means, [5e-6, 7e-6, 9e-6]))

    def test_window_outside_the_run_fails(self):
        time = numpy.linspace(0, 3e-6, 100)
        with self.assertRaises(measure.MeasurementError):
            measure.period_means(time, time, 2)


class PeakToPeak(unittest.TestCase):
    def test_triangle(self):
        time = numpy.linspace(0, 4e-6, 4001)
        phase = (time % 2e-6) / 2e-6
        value = 1.2 + 0.5e-3 * (2 * numpy.abs(2 * phase - 1) - 1)
        self.assertAlmostEqual(measure.peak_to_peak(time, value, 1e-6, 4e-6), 1e-3, delta=1e-6)


class Chopping(unittest.TestCase):
    def phase(self, period=2e-6, drop=None):
        time = numpy.linspace(80e-6, 100e-6, 20001)
        value = numpy.where((time % period) < period / 2, 1.8, 0.0)
        if drop is not None:
            value[(time > drop) & (time < drop + period)] = 0.0
        return time, value

    def test_500_khz(self):
        self.assertAlmostEqual(measure.check_chopping(*self.phase(), 1.8), 2e-6, delta=1e-9)

    def test_slow_or_missed_counts_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.check_chopping(*self.phase(period=3e-6), 1.8)
        with self.assertRaises(measure.MeasurementError):
            measure.check_chopping(*self.phase(drop=89.5e-6), 1.8)
        time, value = self.phase()
        with self.assertRaises(measure.MeasurementError):
            measure.check_chopping(time, numpy.zeros_like(value), 1.8)

    def test_edges_interpolated(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0])
        self.assertTrue(numpy.allclose(measure.edges(time, numpy.array([0.0, 1.0, 0.0, 1.0]), 0.25), [0.25, 2.25]))


class SettleTime(unittest.TestCase):
    def expected(self, tau, period, tolerance):
        return tau * math.log(tau / period * (math.exp(period / tau) - 1) / tolerance)

    def test_rising_exponential(self):
        tau, period = 20e-6, 2e-6
        time = numpy.linspace(0, 400e-6, 40001)
        value = 1.2 * (1 - numpy.exp(-time / tau))
        found = measure.settle_time(time, value, 1.2, 1e-3)
        self.assertAlmostEqual(found, self.expected(tau, period, 1e-3), delta=0.5e-6)

    def test_overshoot_counts_like_undershoot(self):
        tau = 10e-6
        time = numpy.linspace(0, 300e-6, 30001)
        rising = measure.settle_time(time, 1.2 * (1 - numpy.exp(-time / tau)), 1.2, 1e-3)
        falling = measure.settle_time(time, 1.2 * (1 + numpy.exp(-time / tau)), 1.2, 1e-3)
        self.assertAlmostEqual(rising, falling, delta=0.1e-6)
        self.assertAlmostEqual(rising, self.expected(tau, 2e-6, 1e-3), delta=0.5e-6)

    def test_never_settles(self):
        time = numpy.linspace(0, 100e-6, 10001)
        self.assertEqual(measure.settle_time(time, 1.2 + 0.01 * time / 100e-6, 1.2, 1e-3), math.inf)

    def test_first_point_a_step_late(self):
        time = numpy.linspace(0, 300e-6, 30001)
        value = numpy.where(time < 50e-6, 0.0, 1.2)
        self.assertAlmostEqual(measure.settle_time(time[1:] - 10e-9 + 5e-12, value[1:], 1.2, 1e-3), 52e-6, delta=0.05e-6)
        with self.assertRaises(measure.MeasurementError):
            measure.settle_time(time[time >= 1e-6], value[time >= 1e-6], 1.2, 1e-3)

    def test_counts_from_the_start(self):
        time = numpy.linspace(0, 300e-6, 30001)
        value = numpy.where(time < 50e-6, 0.0, 1.2)
        self.assertAlmostEqual(measure.settle_time(time, value, 1.2, 1e-3), 52e-6, delta=0.05e-6)
        self.assertAlmostEqual(measure.settle_time(time, value, 1.2, 1e-3, start=10e-6), 42e-6, delta=0.05e-6)


class ResidualOffset(unittest.TestCase):
    def test_unchopped_offset_in_both_static_phases(self):
        # 300 uV in both phases moves chopped and static taps alike, and must still be counted
        self.assertAlmostEqual(measure.residual_offset(300e-6, 1.203, 1.203, 10), 300e-6, places=12)

    def test_injected_charge_seen_only_while_chopping(self):
        # 8 nA into EB through 26 kOhm: 208 uV at the input, 2.08 mV at the tap for a gain of 10
        self.assertAlmostEqual(measure.residual_offset(0.0, 1.20208, 1.2, 10), 208e-6, places=9)

    def test_sign_is_a_magnitude(self):
        self.assertAlmostEqual(measure.residual_offset(-400e-6, 1.2, 1.2, 10), 400e-6, places=12)
        self.assertAlmostEqual(measure.residual_offset(100e-6, 1.197, 1.2, 10), 200e-6, places=9)

    def test_dead_core_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.residual_offset(0.0, 0.0, 0.0, 0.0)


# The drops on R1 below were read with a 1:8 pnp ratio, and scale with ln N to the core's ratio
RATIO_SCALE = math.log(measure.DENSITY_RATIO) / math.log(8)


class Operating(unittest.TestCase):
    def test_design_current(self):
        kelvin = 300.15
        self.assertAlmostEqual(measure.core_current_ratio(0.0537732 * RATIO_SCALE, kelvin), 1.0, places=3)
        self.assertTrue(measure.operating(1.2, 0.0537732 * RATIO_SCALE, kelvin))

    def test_dead_or_runaway(self):
        self.assertFalse(measure.operating(1.2, 0.0, 300.15))
        self.assertFalse(measure.operating(1.2, 0.08 * RATIO_SCALE, 300.15))
        self.assertFalse(measure.operating(0.6, 0.0537 * RATIO_SCALE, 300.15))


class StaticPoints(unittest.TestCase):
    """Operating points of the two static phases, with the figures of the design review's cases."""

    # sf, -40 C, 1.62 V, res high: the true point and the one that a plain deck converged to
    COLD = 233.15
    TRUE = {"vref": 1.19573, "r1": 42.26e-3 * RATIO_SCALE, "bypass": 0.0, "idd": 14.09e-6}
    FALSE = {"vref": 1.19848, "r1": 39.66e-3 * RATIO_SCALE, "bypass": 2.35e-3, "idd": 8.37e-6}

    def test_true_point_passes(self):
        self.assertEqual(measure.point_faults(self.TRUE, self.COLD), [])
        self.assertEqual(measure.pair_faults([self.TRUE, self.TRUE], self.COLD), [])

    def test_voltage_across_the_closed_bypass_fails(self):
        self.assertEqual(len(measure.point_faults(self.FALSE, self.COLD)), 1)
        for bypass in (6e-6, -6e-6):
            self.assertTrue(measure.point_faults({**self.TRUE, "bypass": bypass}, self.COLD))
        self.assertFalse(measure.point_faults({**self.TRUE, "bypass": -4e-6}, self.COLD))

    def test_false_point_fails_beside_a_true_one_in_either_order(self):
        # with no voltage across the bypass, the phases' supply currents still disagree
        quiet = {**self.FALSE, "bypass": 0.0}
        self.assertFalse(measure.point_faults(quiet, self.COLD))
        self.assertTrue(measure.pair_faults([self.TRUE, quiet], self.COLD))
        self.assertTrue(measure.pair_faults([quiet, self.TRUE], self.COLD))

    def test_core_current_off_in_both_phases_fails(self):
        design = measure.BOLTZMANN_OVER_Q * self.COLD * math.log(measure.DENSITY_RATIO)
        for ratio, fails in ((0.95, True), (1.05, True), (0.98, False), (1.02, False)):
            point = {**self.TRUE, "r1": ratio * design}
            self.assertEqual(bool(measure.pair_faults([point, point], self.COLD)), fails, ratio)

    def test_raw_offset_of_4_mv_passes_in_each_phase(self):
        design = measure.BOLTZMANN_OVER_Q * self.COLD * math.log(measure.DENSITY_RATIO)
        per_volt = self.TRUE["idd"] / self.TRUE["r1"]
        high = {**self.TRUE, "r1": design + 4e-3, "idd": per_volt * (design + 4e-3)}
        low = {**self.TRUE, "r1": design - 4e-3, "idd": per_volt * (design - 4e-3)}
        self.assertEqual(measure.pair_faults([high, low], self.COLD), [])
        self.assertEqual(measure.pair_faults([low, high], self.COLD), [])
        # 8 mV in one phase is no offset that a working amplifier has
        self.assertTrue(measure.point_faults({**self.TRUE, "r1": design + 8e-3}, self.COLD))

    def test_supply_currents_that_follow_r1_pass(self):
        # tt sample 12 of CI at -40 C and 1.62 V: a raw offset of 2.3 mV sets the phases 11% apart
        points = [{"vref": 1.17021, "r1": 39.911e-3 * RATIO_SCALE, "bypass": -7.7e-9, "idd": 15.934e-6},
                  {"vref": 1.21997, "r1": 44.485e-3 * RATIO_SCALE, "bypass": -6.2e-9, "idd": 17.708e-6}]
        self.assertEqual(measure.pair_faults(points, self.COLD), [])
        self.assertEqual(measure.pair_faults(points[::-1], self.COLD), [])
        # the same drops with a branch starved in either phase
        for phase in (0, 1):
            starved = [dict(point) for point in points]
            starved[phase]["idd"] *= 0.85
            self.assertTrue(measure.pair_faults(starved, self.COLD), phase)

    def test_no_current_in_r1_fails(self):
        self.assertTrue(measure.pair_faults([self.TRUE, {**self.TRUE, "r1": 0.0}], self.COLD))

    def test_large_raw_offset_part_started_on_the_mean(self):
        # a part with a 2.6 mV raw offset at tt: code 16 reads 1.2386 and 1.1852 V, R1 57.0 and 51.9 mV
        kelvin = 300.15
        points = [{"vref": 1.2386, "r1": 57.0e-3 * RATIO_SCALE, "bypass": 0.0, "idd": 22.2e-6},
                  {"vref": 1.1852, "r1": 51.9e-3 * RATIO_SCALE, "bypass": 0.0, "idd": 20.2e-6}]
        self.assertFalse(measure.operating(points[0]["vref"], points[0]["r1"], kelvin))
        self.assertTrue(measure.started(points, kelvin))
        self.assertTrue(measure.started(points[::-1], kelvin))
        self.assertEqual(measure.pair_faults(points, kelvin), [])

    def test_dead_reference_has_not_started(self):
        dead = {"vref": 0.0, "r1": 0.0, "bypass": 0.0, "idd": 1e-9}
        self.assertFalse(measure.started([dead, dead], 300.15))

    def test_missing_or_garbled_point_fails(self):
        for point in ({"vref": 1.2, "r1": 0.054}, {**self.TRUE, "bypass": float("nan")}, {**self.TRUE, "r1": "0.054"}):
            with self.assertRaises(measure.MeasurementError):
                measure.point_faults(point, 300.15)
        with self.assertRaises(measure.MeasurementError):
            measure.pair_faults([self.TRUE, {**self.TRUE, "idd": None}], self.COLD)


class Curves(unittest.TestCase):
    def test_box(self):
        temperatures = numpy.linspace(-40, 125, 34)
        volts = 1.2 + 1e-3 * (temperatures - 42.5) / 82.5
        self.assertAlmostEqual(measure.box_ppm(temperatures, volts), 2e-3 / 1.2 / 165 * 1e6, places=6)

    def test_worst_error_either_order(self):
        self.assertAlmostEqual(measure.worst_error_pct([1.188, 1.2102]), 1.0, places=6)
        self.assertAlmostEqual(measure.worst_error_pct([1.2102, 1.188]), 1.0, places=6)
        self.assertAlmostEqual(measure.worst_error_pct([1.1988, 1.212]), 1.0, places=6)

    def test_rejection_either_order(self):
        self.assertAlmostEqual(measure.rejection_db([0.01, 0.01]), 40.0, places=9)
        self.assertAlmostEqual(measure.rejection_db([0.001, 0.003]), -20 * math.log10(0.002), places=9)
        self.assertAlmostEqual(measure.rejection_db([0.003, 0.001]), -20 * math.log10(0.002), places=9)

    def test_zero_gain_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.rejection_db([0, 0])


class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_printed_values(self):
        log = self.folder / "run.log"
        log.write_text("Note: start\nvtap_phase0 = 1.2e+00\nvtap_phase0 = 1.25e+00\ndiff = -3e-4\n")
        self.assertEqual(measure.read_printed(log, ["vtap_phase0", "diff"]), {"vtap_phase0": 1.25, "diff": -3e-4})

    def test_measure_results(self):
        log = self.folder / "run.log"
        log.write_text("vref_final          =  1.190823e+00 from=  1.150000e-03 to=  1.200000e-03\n"
                       "r1_final = -7.2e-02 from= 1e-3 to= 1.2e-3 extra\n")
        self.assertEqual(measure.read_printed(log, ["vref_final"]), {"vref_final": 1.190823})
        with self.assertRaises(measure.MeasurementError):
            measure.read_printed(log, ["r1_final"])

    def test_transient_op_fallback_fails(self):
        log = self.folder / "run.log"
        log.write_text("Note: Starting source stepping\nNote: Dynamic gmin stepping completed\n")
        measure.check_converged(log)
        log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
        with self.assertRaises(measure.MeasurementError):
            measure.check_converged(log)
        with self.assertRaises(measure.MeasurementError):
            measure.check_converged(self.folder / "none.log")

    def test_missing_file_or_name_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_printed(self.folder / "none.log", ["a"])
        log = self.folder / "run.log"
        log.write_text("a = 1\n")
        with self.assertRaises(measure.MeasurementError):
            measure.read_printed(log, ["a", "b"])

    def test_garbled_value_fails(self):
        log = self.folder / "run.log"
        log.write_text("a = nan\n")
        with self.assertRaises(measure.MeasurementError):
            measure.read_printed(log, ["a"])

    def test_table(self):
        table = self.folder / "wave.txt"
        table.write_text("time v(vref) v(vtap)\n0 1.0 2.0\n1e-6 1.1 2.1\n2e-6 1.2 2.2\n")
        read = measure.read_table(table, ["v(vtap)"])
        self.assertTrue(numpy.allclose(read["v(vtap)"], [2.0, 2.1, 2.2]))

    def test_repeated_time_keeps_the_last_row(self):
        table = self.folder / "wave.txt"
        table.write_text("time v(vref)\n0 1.0\n1.0950150000e-04 1.1\n1.0950150000e-04 1.3\n2e-4 1.2\n")
        read = measure.read_table(table, ["v(vref)"])
        self.assertTrue(numpy.allclose(read["time"], [0, 1.095015e-4, 2e-4]))
        self.assertTrue(numpy.allclose(read["v(vref)"], [1.0, 1.3, 1.2]))
        table.write_text("time v(vref)\n0 1.0\n2e-6 1.1\n1e-6 1.2\n")
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(table, ["v(vref)"])

    def test_raw(self):
        raw = self.folder / "noise.raw"
        raw.write_text("Title: t\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                       "\t0\tv(onoise_total)\tvoltage\n\t1\tv(inoise_total)\tvoltage\nValues:\n 0\t8.5e-05\n\t3.7e-02\n")
        self.assertEqual(measure.read_raw(raw), {"v(onoise_total)": 8.5e-05, "v(inoise_total)": 3.7e-02})
        raw.write_text(raw.read_text().replace("\t3.7e-02\n", ""))
        with self.assertRaises(measure.MeasurementError):
            measure.read_raw(raw)
        with self.assertRaises(measure.MeasurementError):
            measure.read_raw(self.folder / "none.raw")

    def test_garbled_table_fails(self):
        table = self.folder / "wave.txt"
        table.write_text("time v(vref)\n0 1.0\n1e-6 x\n2e-6 1.2\n")
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(table, ["v(vref)"])
        table.write_text("time v(vref)\n0 1.0\n1e-6 1.1\n2e-6 1.2\n")
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(table, ["v(vtap)"])
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(self.folder / "none.txt", ["v(vref)"])


if __name__ == "__main__":
    unittest.main()
