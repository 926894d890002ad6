import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bgr import measure, ngspice, phases

KELVIN = 300.15
DROP = measure.BOLTZMANN_OVER_Q * KELVIN * math.log(measure.DENSITY_RATIO)
GOOD = {"vref": 1.2038, "r1": DROP, "bypass": 1e-8, "idd": 20.6e-6}
# a false point of the filter: millivolts across the closed bypass
FALSE = {"vref": 1.2065, "r1": DROP - 2e-3 * math.log(measure.DENSITY_RATIO) / math.log(8), "bypass": 2.35e-3, "idd": 12e-6}


def raw_text(nodes):
    """A one-point ASCII rawfile of node voltages, as ngspice writes an operating point."""
    lines = ["Title: * point", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(nodes)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(nodes)]
    lines += ["Values:"] + [f" 0\t{value:.15e}" if index == 0 else f"\t{value:.15e}"
                            for index, value in enumerate(nodes.values())]
    return "\n".join(lines) + "\n"


class Simulator:
    """Stands in for ngspice: each deck's phase and start give the point that it prints and writes."""

    def __init__(self, folder, points):
        self.folder, self.points, self.decks = folder, points, []

    def run(self, name, body, top=None):
        phase = int(name.split("_phase")[1][0])
        again = "_again" in name
        stage = name.rsplit("_", 1)[1] if name.endswith(("_coarse", "_stepped")) else None
        self.decks.append((name, body))
        # a two-step solve gives the same point as the first one unless the case says otherwise
        point = self.points.get((phase, again, stage), self.points[(phase, again)])
        printed = "".join(f"{key}_phase{phase} = {value:.10e}\n" for key, value in point.items())
        log = self.folder / f"{name}.log"
        log.write_text(printed + f"extra_phase{phase} = 1.0\n")
        nodes = {"vref": point["vref"], "xtop.vtap": point["vref"] + point["bypass"], "xtop.gate": 1.17,
                 "xtop.eb": 0.66, "xtop.xcore.e2": 0.66 - point["r1"], "xtop.xamp.fold_p": 0.15 + phase,
                 "xtop.pi1": 1.8 * (1 - phase), "xtop.xgen.net1": 0.3}
        (self.folder / f"{name}.raw").write_text(raw_text(nodes))
        return log


def deck(phase, raw, start):
    return [f"phase {phase}", *(start or []), phases.TOLERANCE, *phases.point_lines(phase, raw)]


class Solve(unittest.TestCase):
    def solve(self, points, wanted=(0, 1)):
        folder = Path(tempfile.mkdtemp())
        simulator = Simulator(folder, points)
        with mock.patch.object(ngspice, "run", simulator.run), \
                mock.patch.object(ngspice, "environment", return_value=(None, None, folder)):
            return phases.solve("static", deck, ["extra_phase{phase}"], KELVIN, wanted), simulator

    def test_true_points_are_solved_once(self):
        solution, simulator = self.solve({(0, False): GOOD, (1, False): GOOD})
        self.assertEqual(solution.faults, [])
        self.assertEqual([name for name, _ in simulator.decks], ["static_phase0", "static_phase1"])
        self.assertEqual(solution.printed()["extra_phase1"], 1.0)

    def test_false_phase_is_solved_again_from_the_other(self):
        for false in (0, 1):
            points = {(false, False): FALSE, (1 - false, False): GOOD, (false, True): GOOD}
            solution, simulator = self.solve(points)
            self.assertEqual(solution.faults, [])
            self.assertEqual(solution.points[false].start, "again")
            self.assertEqual(solution.points[1 - false].start, "fresh")
            name, body = simulator.decks[-1]
            self.assertEqual(name, f"static_phase{false}_again")
            # nodesets from the other phase's point, but none on the nodes that the phase sets
            self.assertIn(".nodeset v(xtop.gate)=1.17", body)
            self.assertIn(f".nodeset v(xtop.xcore.e2)={0.66 - DROP:.10g}", body)
            self.assertFalse([line for line in body if "xamp" in line or "xgen" in line or "pi1" in line])

    def test_false_phase_that_stays_false_is_reported(self):
        solution, _ = self.solve({(0, False): GOOD, (1, False): FALSE, (1, True): FALSE})
        self.assertTrue(solution.faults)
        self.assertEqual(solution.points[1].start, "fresh")
        with self.assertRaises(measure.MeasurementError):
            phases.judged(solution, KELVIN, "psrr")

    def test_disagreeing_phases_are_solved_one_from_the_other(self):
        # each passes alone, but phase 2 draws 40% less supply current
        quiet = {**FALSE, "bypass": 0.0}
        solution, simulator = self.solve({(0, False): GOOD, (1, False): quiet, (1, True): GOOD})
        self.assertEqual(solution.faults, [])
        self.assertEqual(simulator.decks[-1][0], "static_phase1_again")
        solution, _ = self.solve({(0, False): quiet, (1, False): GOOD, (1, True): quiet, (0, True): GOOD})
        self.assertEqual(solution.faults, [])
        self.assertEqual(solution.points[0].start, "again")

    def test_one_phase_falls_back_on_the_other(self):
        solution, simulator = self.solve({(0, False): FALSE, (1, False): GOOD, (0, True): GOOD}, wanted=(0,))
        self.assertEqual(solution.faults, [])
        self.assertEqual(list(solution.points), [0])
        self.assertEqual([name for name, _ in simulator.decks],
                         ["static_phase0", "static_phase0_coarse", "static_phase0_stepped", "static_phase1",
                          "static_phase0_again"])

    def test_false_point_is_solved_in_two_steps(self):
        # ss, -40 C, 1.62 V: at reltol 1e-5 the op fell back to a transient op; at the default it converged
        for phase in (0, 1):
            solution, simulator = self.solve({(phase, False): FALSE, (phase, False, "coarse"): {**GOOD, "bypass": 1e-3},
                                              (phase, False, "stepped"): GOOD, (1 - phase, False): GOOD})
            self.assertEqual(solution.faults, [])
            self.assertEqual(solution.points[phase].raw, f"static_phase{phase}_stepped.raw")
            decks = dict(simulator.decks)
            self.assertNotIn(phases.TOLERANCE, decks[f"static_phase{phase}_coarse"])
            stepped = decks[f"static_phase{phase}_stepped"]
            self.assertIn(phases.TOLERANCE, stepped)
            # nodesets on every node of the coarse point, the phase's own nodes among them
            self.assertIn(f".nodeset v(xtop.xamp.fold_p)={0.15 + phase:.10g}", stepped)
            self.assertIn(f".nodeset v(vref)={GOOD['vref']:.10g}", stepped)

    def test_coarse_point_that_has_not_started_is_not_carried(self):
        dead = {"vref": 0.37, "r1": DROP, "bypass": 0.41, "idd": 43e-6}
        solution, simulator = self.solve({(0, False): FALSE, (0, False, "coarse"): dead, (1, False): GOOD,
                                          (0, True): FALSE})
        self.assertTrue(solution.faults)
        self.assertNotIn("static_phase0_stepped", dict(simulator.decks))

    def test_dead_reference_is_not_started(self):
        dead = {"vref": 1e-3, "r1": 0.0, "bypass": 0.0, "idd": 1e-8}
        solution, _ = self.solve({(0, False): dead, (1, False): dead})
        self.assertTrue(solution.faults)
        self.assertFalse(phases.judged(solution, KELVIN, "psrr"))

    def test_transient_fallback_is_a_fault(self):
        folder = Path(tempfile.mkdtemp())
        simulator = Simulator(folder, {(0, False): GOOD})

        def run(name, body, top=None):
            log = simulator.run(name, body, top)
            log.write_text(log.read_text() + "Note: Transient op started\n")
            return log
        with mock.patch.object(ngspice, "run", run):
            point = phases.attempt("static", deck, [], 0, KELVIN)
        self.assertTrue(point.faults)

    def test_missing_value_fails(self):
        folder = Path(tempfile.mkdtemp())
        simulator = Simulator(folder, {(0, False): {"vref": 1.2, "r1": DROP, "bypass": 0.0}})
        with mock.patch.object(ngspice, "run", simulator.run):
            with self.assertRaises(measure.MeasurementError):
                phases.attempt("static", deck, [], 0, KELVIN)


if __name__ == "__main__":
    unittest.main()
