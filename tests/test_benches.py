import cmath
import math
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

from bgr import chop, measure, ngspice, noise, psrr, slowramp, startup, stability
from bgr.phases import Point, Solution, faults_of

KELVIN = 300.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(measure.DENSITY_RATIO)


def square(time, intervals, supply=1.8, ramp=0.4e-9):
    """A logic signal, high over each (start, end) interval, crossing half the supply at both ends."""
    points, levels = [time[0]], [0.0]
    for start, end in intervals:
        points += [start - ramp / 2, start + ramp / 2, end - ramp / 2, end + ramp / 2]
        levels += [0.0, supply, supply, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return numpy.interp(time, points, levels)


def phases(time, dead=(3e-9, 3e-9), lag=(8e-9, 8e-9), skew=50e-12):
    """Chopper phases over the record: boundaries every 1 us, phase 1 from an even boundary.

    dead is the non-overlap after phase 1 and after phase 2, lag the output's delay on rising and falling edges.
    """
    boundaries = numpy.arange(60e-6, 80e-6, 1e-6)
    first = [(start + dead[1], end) for start, end in zip(boundaries[0::2], boundaries[1::2])]
    second = [(start + dead[0], end) for start, end in zip(boundaries[1::2], boundaries[2::2])]
    found = {}
    for name, intervals in (("1", first), ("2", second)):
        found[f"pi{name}"] = square(time, intervals)
        found[f"pi{name}b"] = 1.8 - square(time, [(start + skew, end + skew) for start, end in intervals])
        delayed = [(start + lag[0], end + lag[1]) for start, end in intervals]
        found[f"po{name}"] = square(time, delayed)
        found[f"po{name}b"] = 1.8 - square(time, delayed)
    return {f"v(xtop.{name})": wave for name, wave in found.items()}


def chop_wave(tap, reference, ripple=0.0, current=35e-6, drift=0.0, release=64.5e-6, **timing):
    time = numpy.arange(61.5e-6, 76e-6, 0.1e-9)
    phase = (time % 2e-6) / 2e-6
    triangle = ripple * (2 * numpy.abs(2 * phase - 1) - 1) / 2
    return {"time": time, "v(xtop.vtap)": tap + 10 * triangle + drift * (time - time[0]) / 10e-6,
            "v(vref)": reference + triangle, "i(vdd)": numpy.full_like(time, -current),
            "v(xtop.bypass_n)": square(time, [(release, 1)]), **phases(time, **timing)}


def static(tap, difference, gain=10.0):
    printed = {}
    for phase, sign in ((0, 1), (1, -1)):
        printed |= {f"vtap_phase{phase}": tap + sign * 0.02, f"vref_phase{phase}": tap + sign * 0.02,
                    f"difference_phase{phase}": difference + sign * 2e-3, f"r1_phase{phase}": DROP,
                    f"balanced_drop_phase{phase}": 1.7e4, f"direct_tap_phase{phase}": 8e4 + sign * 1e3,
                    f"balanced_tap_phase{phase}": 8e4 + sign * 1e3 + gain * 1.7e4}
    return printed


ZERO_STATE = {"divider_1_": 0, "divider_0_": 0, "bypass_n": 0, **{f"count_{bit}_": 0 for bit in range(5)}}
# the flops and the inverters of the generator's netlist, as synthesis wrote them
GENERATOR = """.subckt chopgen VDD VSS CLK RST_N CHOP_EN PHASE PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B BYPASS_N
X0 count_3_ VSS VSS VDD VDD net16 sky130_fd_sc_hd__clkinv_1
X1 count_2_ VSS VSS VDD VDD net18 sky130_fd_sc_hd__clkinv_1
X2 count_1_ VSS VSS VDD VDD net20 sky130_fd_sc_hd__clkinv_1
X3 count_0_ VSS VSS VDD VDD net22 sky130_fd_sc_hd__clkinv_1
X4 divider_1_ VSS VSS VDD VDD net24 sky130_fd_sc_hd__clkinv_1
X5 count_4_ VSS VSS VDD VDD net26 sky130_fd_sc_hd__clkinv_1
X6 count_3_ net26 RST_N VSS VSS VDD VDD count_4_ sky130_fd_sc_hd__dfrtn_1
X7 count_2_ net16 RST_N VSS VSS VDD VDD count_3_ sky130_fd_sc_hd__dfrtn_1
X8 count_1_ net18 RST_N VSS VSS VDD VDD count_2_ sky130_fd_sc_hd__dfrtn_1
X9 count_0_ net20 RST_N VSS VSS VDD VDD count_1_ sky130_fd_sc_hd__dfrtn_1
X10 divider_1_ net22 RST_N VSS VSS VDD VDD count_0_ sky130_fd_sc_hd__dfrtn_1
X11 count_4_ VDD RST_N VSS VSS VDD VDD BYPASS_N sky130_fd_sc_hd__dfrtn_1
X12 CLK net24 RST_N VSS VSS VDD VDD divider_0_ sky130_fd_sc_hd__dfrtp_1
X13 CLK divider_0_ RST_N VSS VSS VDD VDD divider_1_ sky130_fd_sc_hd__dfrtp_1
.ends
"""


class Chop(unittest.TestCase):
    def test_known_figures(self):
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.2021, 1.2021, ripple=0.4e-3, current=35e-6), KELVIN, 1.8)
        self.assertAlmostEqual(found["vref_v"], 1.2021, places=6)
        self.assertAlmostEqual(found["dc_gap_mv"], 2.1, places=3)
        self.assertAlmostEqual(found["ripple_mvpp"], 0.4, delta=0.01)
        # 300 uV static plus 2.1 mV / 10 while chopping
        self.assertAlmostEqual(found["offset_uv"], 510, delta=0.5)
        self.assertAlmostEqual(found["idd_ua"], 35, places=6)
        self.assertAlmostEqual(found["tap_gain"], 10.0, places=9)
        self.assertAlmostEqual(found["dead_time_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(found["lag_ns"], 8.0, delta=0.01)
        self.assertAlmostEqual(found["lag_min_ns"], 8.0, delta=0.01)
        self.assertAlmostEqual(found["skew_ps"], 50, delta=1)

    def test_generator_state_after_edges(self):
        # the divider's second stage falls on every fourth edge, the counter counts its falls
        self.assertEqual(chop.generator_state(3), {**ZERO_STATE, "divider_1_": 1})
        self.assertEqual(chop.generator_state(4), {**ZERO_STATE, "count_0_": 1})
        self.assertEqual(chop.generator_state(95), {**ZERO_STATE, "divider_1_": 1, "count_0_": 1, "count_1_": 1,
                                                    "count_2_": 1, "count_4_": 1})
        self.assertEqual(chop.generator_state(127)["bypass_n"], 0)
        self.assertEqual(chop.generator_state(128), {**ZERO_STATE, "bypass_n": 1})

    def test_preset_sets_master_and_slave(self):
        lines = chop.preset(GENERATOR, 95, 1.8)
        self.assertEqual(len(lines), 32)
        # the counter's top stage holds 1 with its clock low, so its master holds Q
        self.assertIn(".ic v(xtop.xgen.x6.a_1108_47#)=1.8", lines)
        self.assertIn(".ic v(xtop.xgen.x6.a_761_289#)=1.8", lines)
        # stage 3 holds 0 with its clock high, so its master follows D, the inverse of Q
        self.assertIn(".ic v(xtop.xgen.x7.a_1108_47#)=0", lines)
        self.assertIn(".ic v(xtop.xgen.x7.a_761_289#)=1.8", lines)
        # the bypass flop has not fired; its master follows D at VDD
        self.assertIn(".ic v(xtop.xgen.x11.a_1283_21#)=1.8", lines)
        self.assertIn(".ic v(xtop.xgen.x11.a_761_289#)=1.8", lines)
        # the divider's first stage, clocked by CLK, which is low
        self.assertIn(".ic v(xtop.xgen.x12.a_761_289#)=0", lines)
        self.assertIn(".ic v(xtop.xgen.x13.a_1108_47#)=1.8", lines)

    def test_chopped_deck_starts_out_of_reset(self):
        lines = chop.chopped_deck(1.8, 1.17, GENERATOR)
        self.assertIn("vreset reset_drive 0 {supply}", lines)
        self.assertIn(".ic v(xtop.gate)=1.17", lines)
        self.assertIn(".ic v(xtop.xgen.x13.a_1108_47#)=1.8", lines)
        self.assertIn("tran 20n 30u 0 100n", lines)
        # the static decks still hold reset low
        self.assertIn("vreset reset_drive 0 pwl(0 0 {release} 0 {release+2n} {supply})", chop.inputs())

    def test_preset_of_a_garbled_netlist_fails(self):
        with self.assertRaises(measure.MeasurementError):
            chop.preset(GENERATOR.replace("X13 CLK divider_0_", "X13 CLK nowhere"), 95, 1.8)
        with self.assertRaises(measure.MeasurementError):
            chop.preset(GENERATOR.replace(" sky130_fd_sc_hd__dfrtp_1\nX13", " sky130_fd_sc_hd__buf_1\nX13"), 95, 1.8)
        with self.assertRaises(measure.MeasurementError):
            chop.preset("", 95, 1.8)

    def test_stopped_clock_leaves_the_farther_phase(self):
        # static phases 20 mV either side of 1.2 V, chopped 2.1 mV above their mean
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.2021, 1.2021), KELVIN, 1.8)
        self.assertAlmostEqual(found["stopped_clock_mv"], 22.1, delta=1e-3)
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.1979, 1.1979), KELVIN, 1.8)
        self.assertAlmostEqual(found["stopped_clock_mv"], 22.1, delta=1e-3)

    def test_offset_uses_the_small_signal_gain(self):
        found = chop.figures(static(1.2, 0.0, gain=10.3), chop_wave(1.2103, 1.2103), KELVIN, 1.8)
        self.assertAlmostEqual(found["tap_gain"], 10.3, places=9)
        self.assertAlmostEqual(found["offset_uv"], 1000, delta=0.5)

    def test_offset_signs_add(self):
        found = chop.figures(static(1.2, 300e-6), chop_wave(1.197, 1.197), KELVIN, 1.8)
        self.assertAlmostEqual(found["offset_uv"], 0, delta=0.5)
        found = chop.figures(static(1.2, -300e-6), chop_wave(1.197, 1.197), KELVIN, 1.8)
        self.assertAlmostEqual(found["offset_uv"], 600, delta=0.5)

    def test_worst_timing_in_either_order(self):
        # the output pair's non-overlap is the input's plus the rising lag less the falling one
        for dead, lag in (((2e-9, 5e-9), (9e-9, 6e-9)), ((5e-9, 2e-9), (6e-9, 9e-9))):
            found = chop.figures(static(1.2, 0.0), chop_wave(1.2, 1.2, dead=dead, lag=lag, skew=-80e-12), KELVIN, 1.8)
            expected = min(dead + tuple(value + lag[0] - lag[1] for value in dead))
            self.assertAlmostEqual(found["dead_time_ns"], expected * 1e9, delta=0.01)
            self.assertAlmostEqual(found["lag_ns"], 9.0, delta=0.01)
            self.assertAlmostEqual(found["lag_min_ns"], 6.0, delta=0.01)
            self.assertAlmostEqual(found["skew_ps"], 80, delta=1)

    def test_overlap_and_early_output_read_negative(self):
        found = chop.figures(static(1.2, 0.0), chop_wave(1.2, 1.2, dead=(-1e-9, 3e-9), lag=(-2e-9, -2e-9)), KELVIN, 1.8)
        self.assertAlmostEqual(found["dead_time_ns"], -1.0, delta=0.01)
        self.assertAlmostEqual(found["lag_ns"], -2.0, delta=0.01)

    def test_missing_edges_fail(self):
        wave = chop_wave(1.2, 1.2)
        wave["v(xtop.po2)"] = numpy.zeros_like(wave["time"])
        with self.assertRaises(measure.MeasurementError):
            chop.figures(static(1.2, 0.0), wave, KELVIN, 1.8)
        wave = chop_wave(1.2, 1.2)
        wave["v(xtop.pi1)"] = numpy.where(wave["time"] < 70e-6, wave["v(xtop.pi1)"], 1.8)
        with self.assertRaises(measure.MeasurementError):
            chop.figures(static(1.2, 0.0), wave, KELVIN, 1.8)

    def test_bypass_must_open_before_the_window(self):
        for release in (1.0, 70e-6):
            with self.assertRaises(measure.MeasurementError):
                chop.figures(static(1.2, 0.0), chop_wave(1.2, 1.2, release=release), KELVIN, 1.8)

    def test_zero_drop_fails(self):
        printed = static(1.2, 0.0)
        printed["balanced_drop_phase1"] = 0.0
        with self.assertRaises(measure.MeasurementError):
            chop.figures(printed, chop_wave(1.2, 1.2), KELVIN, 1.8)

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
                "v(xtop.pi1)": numpy.where((time % 2e-6) < 1e-6, 1.8, 0.0),
                "v(rst_n)": numpy.where(time < 60e-6, 0.0, 1.8), "v(xtop.bypass_n)": numpy.where(time < 124.004e-6, 0.0, 1.8)}

    def test_bypass_release_after_reset(self):
        self.assertAlmostEqual(startup.figures(self.wave(), KELVIN, 1.8)["bypass_us"], 64.004, delta=0.02)

    def test_bypass_that_never_opens_or_opens_twice_fails(self):
        for bypass in (numpy.zeros(25001), numpy.where((numpy.linspace(0, 250e-6, 25001) % 100e-6) < 50e-6, 0.0, 1.8)):
            wave = self.wave()
            wave["v(xtop.bypass_n)"] = bypass
            with self.assertRaises(measure.MeasurementError):
                startup.figures(wave, KELVIN, 1.8)
        # released before RST_N rose
        wave = self.wave()
        wave["v(rst_n)"], wave["v(xtop.bypass_n)"] = wave["v(xtop.bypass_n)"], wave["v(rst_n)"]
        with self.assertRaises(measure.MeasurementError):
            startup.figures(wave, KELVIN, 1.8)

    def test_static_until_reset_then_chopping(self):
        wave = self.wave(tau=10e-6)
        ramp = numpy.clip(wave["time"] / 10e-6, 0, 1) * 1.8
        wave["v(xtop.pi1)"] = numpy.where(wave["time"] < 61e-6, ramp, wave["v(xtop.pi1)"])
        self.assertLess(startup.figures(wave, KELVIN, 1.8)["settle_us"], 200)

    def test_dropped_count_or_no_chopping_fails(self):
        wave = self.wave(tau=10e-6)
        time = wave["time"]
        wave["v(xtop.pi1)"] = numpy.where((time > 150e-6) & (time < 152e-6), 1.8, wave["v(xtop.pi1)"])
        with self.assertRaises(measure.MeasurementError):
            startup.figures(wave, KELVIN, 1.8)
        wave["v(xtop.pi1)"] = numpy.full_like(time, 1.8)
        with self.assertRaises(measure.MeasurementError):
            startup.figures(wave, KELVIN, 1.8)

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
    def solution(self, gains, reference=1.2, drop=DROP, bypass=0.0):
        points = {}
        for phase, gain in enumerate(gains):
            printed = {f"vref_phase{phase}": reference, f"r1_phase{phase}": drop, f"bypass_phase{phase}": bypass,
                       f"idd_phase{phase}": 20e-6, f"real_phase{phase}": gain.real, f"imaginary_phase{phase}": gain.imag}
            points[phase] = Point(phase, None, f"psrr_phase{phase}.raw", printed)
            points[phase].faults = measure.point_faults(points[phase].values(), KELVIN)
        return Solution(points, faults_of(points, KELVIN))

    def test_mean_of_phases(self):
        self.assertAlmostEqual(psrr.figures(self.solution([1e-3, 3e-3]), KELVIN)["dc_db"], 53.979, places=3)
        self.assertAlmostEqual(psrr.figures(self.solution([3e-3, 1e-3]), KELVIN)["dc_db"], 53.979, places=3)

    def test_dead_reference_reads_zero(self):
        self.assertEqual(psrr.figures(self.solution([1e-9, 1e-9], drop=0.0), KELVIN)["dc_db"], 0.0)

    def test_window_follows_the_code(self):
        # code 0 sits 16 steps below the centre, where a centre-code window would call the part dead
        self.assertAlmostEqual(psrr.figures(self.solution([1e-3, 1e-3], reference=1.146), KELVIN, 0)["dc_db"], 60.0, places=6)
        self.assertEqual(psrr.figures(self.solution([1e-3, 1e-3], reference=1.146), KELVIN, 16)["dc_db"], 0.0)
        self.assertEqual(psrr.figures(self.solution([1e-3, 1e-3], reference=1.146), KELVIN, 31)["dc_db"], 0.0)

    def test_false_point_fails_the_run(self):
        with self.assertRaises(measure.MeasurementError):
            psrr.figures(self.solution([1e-3, 1e-3], bypass=2.35e-3), KELVIN)

    def test_deck_ties_the_inputs_and_drives_the_supply(self):
        lines = psrr.deck(1.62)(1, "psrr_phase1.raw", None)
        self.assertIn("vdd VDD 0 dc 1.62 ac 1", lines)
        self.assertIn("rtrim4 VDD TRIM4 1k", lines)
        self.assertIn("rtrim0 0 TRIM0 1k", lines)
        self.assertIn(".param supply=1.62 phase_select=1", lines)
        self.assertLess(lines.index("op"), lines.index("ac lin 1 1 1"))
        self.assertIn(".nodeset v(vref)=1.2 v(xtop.vtap)=1.2", lines)
        again = psrr.deck(1.62)(1, "psrr_phase1_again.raw", [".nodeset v(xtop.gate)=1.1"])
        self.assertIn(".nodeset v(xtop.gate)=1.1", again)
        self.assertNotIn(".nodeset v(vref)=1.2 v(xtop.vtap)=1.2", again)


class Slowramp(unittest.TestCase):
    def test_working_core_passes_its_value(self):
        found = slowramp.figures({"vref_final": 1.1931, "r1_final": DROP, "bypass_final": 1e-8}, KELVIN)
        self.assertEqual(found["vref_v"], 1.1931)
        self.assertAlmostEqual(found["r1_ratio"], 1.0, places=9)

    def test_wrong_core_current_fails(self):
        for ratio in (0.5, 2.0):
            found = slowramp.figures({"vref_final": 1.1931, "r1_final": ratio * DROP, "bypass_final": 0.0}, KELVIN)
            self.assertEqual(found["vref_v"], 0.0)
            self.assertAlmostEqual(found["r1_ratio"], ratio, places=9)


    def test_voltage_across_the_closed_bypass_fails(self):
        for bypass in (2.35e-3, -10e-6):
            with self.assertRaises(measure.MeasurementError):
                slowramp.figures({"vref_final": 1.1931, "r1_final": DROP, "bypass_final": bypass}, KELVIN)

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

    def test_middlebrook_agrees_with_the_model_of_the_reference_loop(self):
        frequencies = numpy.logspace(0, 8, 161)
        s = 2j * math.pi * frequencies
        amplifier = 3e4 / (1 + s / (2 * math.pi * 5e6))
        source, load = 1e9 * numpy.ones_like(s), 1 / (s * 100e-12)
        runs = self.runs(frequencies, amplifier, source, load)
        self.assertTrue(numpy.allclose(stability.middlebrook(*runs), stability.loop_gain(*runs), rtol=1e-9))
        # a load that also feeds the amplifier's input defeats the model but not the rule
        self.assertTrue(numpy.allclose(stability.middlebrook(*runs), amplifier * load / (source + load), rtol=1e-9))

    def test_cascode_probe_goes_between_its_amplifier_and_the_upper_gate(self):
        text = ".subckt bgr_mirror VDD VSS\nxp3_cascode OTOP boost p3_drain VDD pfet w=1\nxaux_sense boost p3_drain c VSS nfet\n.ends bgr_mirror\n"
        probed = stability.probed_mirror(text)
        self.assertIn(".subckt bgr_mirror_probed VDD VSS", probed)
        self.assertIn("xp3_cascode OTOP boost_gate p3_drain", probed)
        self.assertIn("xaux_sense boost p3_drain", probed)
        self.assertIn("vcascode boost_gate boost", probed)
        self.assertIn(".ends bgr_mirror_probed", probed)
        with self.assertRaises(measure.MeasurementError):
            stability.probed_mirror(text.replace("xp3_cascode OTOP boost", "xp3_cascode OTOP gate"))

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
        found = noise.figures(self.integrated(), True)
        self.assertAlmostEqual(found["pair_flicker_uvrms"], 5.0, places=9)
        self.assertAlmostEqual(found["uvrms"], 12.0, places=9)

    def test_missing_pair_fails(self):
        with self.assertRaises(measure.MeasurementError):
            noise.figures(self.integrated(pair=()), True)

    def test_dead_reference_fails(self):
        found = noise.figures(self.integrated(), False)
        self.assertGreater(found["uvrms"], 20)


if __name__ == "__main__":
    unittest.main()


class SchematicBlocks(unittest.TestCase):
    def test_kit_cells_come_before_the_generator_once(self):
        files = ngspice.schematic_files(["chopgen", "bgr_amp", "chopgen"])
        self.assertEqual(files, [ngspice.KIT_CELLS, ngspice.ROOT / "build" / "chopgen.spice",
                                 ngspice.ROOT / "design" / "bgr_amp.spice"])

    def test_unknown_block_fails(self):
        with self.assertRaises(measure.MeasurementError):
            ngspice.schematic_files(["bgr_nothing"])

    def test_missing_file_fails(self):
        with mock.patch.dict(ngspice.SCHEMATIC_FILES, {"bgr_amp": [Path("/nonexistent/bgr_amp.spice")]}):
            with self.assertRaises(measure.MeasurementError):
                ngspice.schematic_files(["bgr_amp"])
