import cmath
import math
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

from bgr import chop, measure, noise, psrr, slowramp, startup, stability

KELVIN = 300.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(8)


def chop_wave(tap, reference, ripple=0.0, current=35e-6, drift=0.0):
    time = numpy.linspace(80e-6, 100e-6, 2001)
    phase = (time % 2e-6) / 2e-6
    triangle = ripple * (2 * numpy.abs(2 * phase - 1) - 1) / 2
    return {"time": time, "v(xtop.vtap)": tap + 10 * triangle + drift * (time - 80e-6) / 20e-6,
            "v(vref)": reference + triangle, "i(vdd)": numpy.full_like(time, -current),
            "v(xtop.pi1)": numpy.where(phase < 0.5, 1.8, 0.0)}


def static(tap, difference, gain=10.0):
    printed = {}
    for phase, sign in ((0, 1), (1, -1)):
        printed |= {f"vtap_phase{phase}": tap + sign * 0.02, f"vref_phase{phase}": tap + sign * 0.02,
                    f"difference_phase{phase}": difference + sign * 2e-3, f"r1_phase{phase}": DROP,
                    f"output_phase{phase}": gain * DROP}
    return printed


class Chop(unittest.TestCase):
    def test_known_figures(self):
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.2021, 1.2021, ripple=0.4e-3, current=35e-6), KELVIN, 1.8)
        self.assertAlmostEqual(found["vref_v"], 1.2021, places=6)
        self.assertAlmostEqual(found["dc_gap_mv"], 2.1, places=3)
        self.assertAlmostEqual(found["ripple_mvpp"], 0.4, delta=0.01)
        # 300 uV static plus 2.1 mV / 10 while chopping
        self.assertAlmostEqual(found["offset_uv"], 510, delta=0.5)
        self.assertAlmostEqual(found["idd_ua"], 35, places=6)

    def test_offset_signs_add(self):
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.197, 1.197), KELVIN, 1.8)
        self.assertAlmostEqual(found["offset_uv"], 0, delta=0.5)
        found = chop.figures(static(1.2, -300e-6), chop_wave(1.197, 1.197), KELVIN, 1.8)
        self.assertAlmostEqual(found["offset_uv"], 600, delta=0.5)

    def test_unsettled_run_fails(self):
        with self.assertRaises(measure.MeasurementError):
            chop.figures(static(1.2, 0), chop_wave(1.2, 1.2, drift=200e-6), KELVIN, 1.8)

    def test_dead_reference_fails_every_figure(self):
        printed = static(0.0, 0.0)
        printed |= {"r1_phase0": 0.0, "r1_phase1": 0.0}
        found = chop.figures(printed, chop_wave(0.0, 0.0, current=1e-6), KELVIN, 1.8)
        self.assertGreater(found["offset_uv"], 200)
        self.assertGreater(found["ripple_mvpp"], 1)
        self.assertGreater(found["dc_gap_mv"], 1.2)


class Startup(unittest.TestCase):
    def wave(self, final=1.2, tau=20e-6, delay=60e-6, drop=DROP):
        time = numpy.linspace(0, 250e-6, 25001)
        reference = numpy.where(time < delay, 0.0, final * (1 - numpy.exp(-(time - delay) / tau)))
        return {"time": time, "v(vref)": reference, "r1": numpy.full_like(time, drop),
                "v(xtop.pi1)": numpy.where((time % 2e-6) < 1e-6, 1.8, 0.0)}

    def test_known_settling(self):
        tau, period = 10e-6, 2e-6
        expected = 60e-6 + tau * math.log(tau / period * (math.exp(period / tau) - 1) / 1e-3)
        found = startup.figures(self.wave(tau=tau), KELVIN, 1.8)
        self.assertAlmostEqual(found["settle_us"], expected * 1e6, delta=0.5)

    def test_slow_tail_is_the_run_length(self):
        found = startup.figures(self.wave(tau=60e-6), KELVIN, 1.8)
        self.assertEqual(found["settle_us"], 250)

    def test_dead_core_is_the_run_length(self):
        found = startup.figures(self.wave(final=1.2, drop=0.0), KELVIN, 1.8)
        self.assertEqual(found["settle_us"], 250)


class Psrr(unittest.TestCase):
    def printed(self, gains, reference=1.2, drop=DROP):
        values = {}
        for phase, gain in enumerate(gains):
            values |= {f"vref_phase{phase}": reference, f"r1_phase{phase}": drop,
                       f"real_phase{phase}": gain.real, f"imaginary_phase{phase}": gain.imag}
        return values

    def test_mean_of_phases(self):
        self.assertAlmostEqual(psrr.figures(self.printed([1e-3, 3e-3]), KELVIN)["dc_db"], 53.979, places=3)
        self.assertAlmostEqual(psrr.figures(self.printed([3e-3, 1e-3]), KELVIN)["dc_db"], 53.979, places=3)

    def test_dead_reference_reads_zero(self):
        self.assertEqual(psrr.figures(self.printed([1e-9, 1e-9], drop=0.0), KELVIN)["dc_db"], 0.0)


class Slowramp(unittest.TestCase):
    def test_working_core_passes_its_value(self):
        found = slowramp.figures({"vref_final": 1.1931, "r1_final": DROP}, KELVIN)
        self.assertEqual(found["vref_v"], 1.1931)
        self.assertAlmostEqual(found["r1_ratio"], 1.0, places=9)

    def test_wrong_core_current_fails(self):
        for ratio in (0.5, 2.0):
            found = slowramp.figures({"vref_final": 1.1931, "r1_final": ratio * DROP}, KELVIN)
            self.assertEqual(found["vref_v"], 0.0)
            self.assertAlmostEqual(found["r1_ratio"], ratio, places=9)


    def test_missing_result_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_TEMP": "27"}):
            Path(folder, "run.log").write_text("vref_final = 1.1931\n")
            with self.assertRaises(measure.MeasurementError):
                slowramp.measured()

class Stability(unittest.TestCase):
    def runs(self, frequencies, amplifier, source, load):
        """The probe's two runs for an amplifier -A v(GATE) behind Z_s and a load Z_L."""
        gate1 = 1 / (1 + amplifier + source / load)
        current1 = gate1 / load
        gate2 = source * load / (source + (1 + amplifier) * load)
        return (gate1, current1), (gate2, gate2 / load)

    def test_recovers_a_two_pole_loop(self):
        frequencies = numpy.logspace(0, 8, 161)
        s = 2j * math.pi * frequencies
        transconductance, output, capacitance = 30e-6, 1e9, 100e-12
        amplifier = transconductance * output / (1 + s / (2 * math.pi * 5e6))
        source = output * numpy.ones_like(s)
        load = 1 / (s * capacitance) * numpy.ones_like(s)
        expected = amplifier * load / (source + load)
        found = stability.loop_gain(*self.runs(frequencies, amplifier, source, load))
        self.assertTrue(numpy.allclose(found, expected, rtol=1e-9))
        unity, margin = stability.margin(frequencies, found)
        # one pole at the origin in effect, one at 5 MHz
        fu = transconductance / (2 * math.pi * capacitance)
        self.assertAlmostEqual(unity / fu, 1, delta=0.02)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(fu / 5e6)), delta=0.5)

    def test_positive_feedback_fails(self):
        frequencies = numpy.logspace(0, 6, 61)
        with self.assertRaises(measure.MeasurementError):
            stability.margin(frequencies, -1e3 / (1 + 1j * frequencies / 10))

    def test_worse_phase_either_order(self):
        self.assertEqual(stability.worst({"pm_deg_phase0": 60.0, "pm_deg_phase1": 50.0}, True), 50.0)
        self.assertEqual(stability.worst({"pm_deg_phase0": 50.0, "pm_deg_phase1": 60.0}, True), 50.0)
        self.assertEqual(stability.worst({"pm_deg_phase0": 60.0, "pm_deg_phase1": 60.0}, False), 0.0)

    def test_probe_goes_between_amplifier_and_gate(self):
        text = ".subckt bgr_top VDD\nxamp VDD VSS INP INN GATE IBIAS PO1 PO1B PO2 PO2B bgr_amp\nxmirror VDD GATE bgr_mirror\n.ends bgr_top\n"
        probed = stability.probed_top(text)
        self.assertIn("xamp VDD VSS INP INN GATE_AMP IBIAS", probed)
        self.assertIn("xmirror VDD GATE bgr_mirror", probed)
        self.assertIn("vprobe GATE GATE_AMP", probed)
        with self.assertRaises(measure.MeasurementError):
            stability.probed_top(text.replace("xamp", "xother"))


class Noise(unittest.TestCase):
    def integrated(self, pair=(3e-6, 4e-6)):
        found = {"v(onoise_total)": 13e-6, "v(onoise_total.m.xtop.xcore.xq1_0.qpnp.1overf)": 11e-6}
        for index, value in enumerate(pair):
            found[f"v(onoise_total.m.xtop.xamp.xpair_p{index}.msky130_fd_pr__pfet_01v8_lvt.1overf)"] = value
            found[f"v(onoise_total.m.xtop.xamp.xpair_p{index}.msky130_fd_pr__pfet_01v8_lvt.id)"] = value
        return found

    def test_pair_flicker_taken_out_in_quadrature(self):
        found = noise.figures({"vref_phase0": 1.2, "r1_phase0": DROP}, self.integrated(), KELVIN)
        self.assertAlmostEqual(found["pair_flicker_uvrms"], 5.0, places=9)
        self.assertAlmostEqual(found["uvrms"], 12.0, places=9)

    def test_missing_pair_fails(self):
        with self.assertRaises(measure.MeasurementError):
            noise.figures({"vref_phase0": 1.2, "r1_phase0": DROP}, self.integrated(pair=()), KELVIN)

    def test_dead_reference_fails(self):
        found = noise.figures({"vref_phase0": 0.0, "r1_phase0": 0.0}, self.integrated(), KELVIN)
        self.assertGreater(found["uvrms"], 20)


if __name__ == "__main__":
    unittest.main()
