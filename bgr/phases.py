"""Static operating points of the two chopper phases, each checked, and solved again from the other's point."""

import os
import re
from dataclasses import dataclass, field

from bgr import measure, ngspice

# Every node of the top level and VREF. Names with '#' are inside a device and take no nodeset.
NODE = re.compile(r"v\((xtop\.[^#()\s]+|vref)\)$", re.I)
KEY_NODES = ("vref", "xtop.vtap", "xtop.gate", "xtop.eb", "xtop.xcore.e2")
POINT = ("vref", "r1", "bypass", "idd")
# Nodes that the chopper phase sets: the generator, the phases and the amplifier between its choppers. A point of
# the other phase leaves them out of its nodesets, because there they sit swapped or at the other rail.
PHASE_NODES = re.compile(r"xtop\.(xgen\.|xamp\.|p[io][12]b?$)", re.I)
# Points are solved to 12 uV at 1.2 V, so that a microvolt check on the bypass means something.
TOLERANCE = ".option reltol=1e-5"
TRANSIENT_OP = re.compile(r"transient op started", re.I)


def corner():
    """The run's supply in volts and temperature in kelvin, as signoff sets them."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers: run this bench through signoff") from None


def nodesets(solution, point, skip=None):
    """.nodeset lines that put every node of the top level where one point of a solution left it, but those skipped."""
    found = {}
    for name, values in solution.items():
        match = NODE.match(name)
        if match and not (skip and skip.match(match[1])):
            found[match[1].lower()] = values[point]
    missing = [node for node in KEY_NODES if node not in found]
    if missing:
        raise measure.MeasurementError(f"the solution has no {', '.join(missing)}")
    return [f".nodeset v({node})={value:.10g}" for node, value in found.items()]


def point_lines(phase, raw):
    """Control lines that solve a static phase's point, print what judges it and keep its solution for nodesets."""
    return ["op",
            f"let vref_phase{phase} = v(vref)",
            f"let r1_phase{phase} = v(xtop.eb) - v(xtop.xcore.e2)",
            f"let bypass_phase{phase} = v(xtop.vtap) - v(vref)",
            f"let idd_phase{phase} = -i(vdd)",
            f"print vref_phase{phase} r1_phase{phase} bypass_phase{phase} idd_phase{phase}",
            "set filetype=ascii", f"write {raw}"]


@dataclass
class Point:
    phase: int
    log: object
    raw: str
    printed: dict
    faults: list = field(default_factory=list)
    start: str = "fresh"

    def values(self):
        return {name: self.printed[f"{name}_phase{self.phase}"] for name in POINT}


@dataclass
class Solution:
    points: dict
    faults: list

    def printed(self):
        found = {}
        for point in self.points.values():
            found.update(point.printed)
        return found

    def started(self, kelvin, shift=0.0):
        return measure.started([point.values() for point in self.points.values()], kelvin, shift)


def attempt(name, deck, names, phase, kelvin, start=None, top=None):
    """One static phase, solved fresh or from nodesets of the other phase's point.

    deck(phase, raw, nodesets) returns the deck's body, whose control lines begin with point_lines(phase, raw);
    nodesets is None for a fresh point. names are the deck's other printed values, with {phase} in them.
    A false point is solved once more in two steps: at ngspice's default tolerance, then at TOLERANCE from there.
    """
    label = f"{name}_phase{phase}" + ("" if start is None else "_again")
    point = one_point(label, deck, names, phase, kelvin, start, top)
    if not point.faults:
        return point
    coarse = one_point(f"{label}_coarse", lambda *args: [line for line in deck(*args) if line != TOLERANCE], names,
                       phase, kelvin, start, top)
    # at the default tolerance a true point may leave a millivolt across the bypass, so it need only have started
    if TRANSIENT_OP.search(coarse.log.read_text(errors="replace")) or not measure.started([coarse.values()], kelvin):
        return point
    _, _, folder = ngspice.environment()
    stepped = one_point(f"{label}_stepped", deck, names, phase, kelvin,
                        nodesets(measure.read_solution(folder / coarse.raw), 0), top)
    stepped.start = point.start
    return point if stepped.faults else stepped


def one_point(label, deck, names, phase, kelvin, start, top):
    raw = f"{label}.raw"
    log = ngspice.run(label, deck(phase, raw, start), top=top)
    wanted = [f"{value}_phase{phase}" for value in POINT] + [value.format(phase=phase) for value in names]
    point = Point(phase, log, raw, measure.read_printed(log, wanted), start="fresh" if start is None else "again")
    point.faults = measure.point_faults(point.values(), kelvin)
    if TRANSIENT_OP.search(log.read_text(errors="replace")):
        point.faults.append("the operating point fell back to a transient op")
    return point


def faults_of(points, kelvin):
    found = [f"phase {phase + 1}: {fault}" for phase, point in points.items() for fault in point.faults]
    if len(points) == 2 and not found:
        found = measure.pair_faults([points[0].values(), points[1].values()], kelvin)
    return found


def solve(name, deck, names, kelvin, wanted=(0, 1), top=None):
    """The static phases' points that a bench reads, each solved again from the other's point where it is false.

    A phase that fails its own checks is solved again from the other phase's point when that one passes.
    Two phases that pass alone but disagree (their mean core current or their supply currents) are solved
    again one from the other, in turn, until a pair agrees. The faults that remain are returned.
    """
    _, _, folder = ngspice.environment()
    found = {phase: attempt(name, deck, names, phase, kelvin, top=top) for phase in wanted}
    solved = dict(found)

    def from_other(phase):
        other = 1 - phase
        if other not in solved:
            solved[other] = attempt(name, deck, names, other, kelvin, top=top)
        if solved[other].faults:
            return None
        start = nodesets(measure.read_solution(folder / solved[other].raw), 0, skip=PHASE_NODES)
        return attempt(name, deck, names, phase, kelvin, start, top=top)

    for phase in wanted:
        if found[phase].faults:
            again = from_other(phase)
            if again is not None and not again.faults:
                found[phase] = again

    if len(wanted) == 2 and not any(point.faults for point in found.values()) and faults_of(found, kelvin):
        for phase in (1, 0):
            again = from_other(phase)
            if again is not None and not faults_of({**found, phase: again}, kelvin):
                found[phase] = again
                break
    return Solution(found, faults_of(found, kelvin))


def judged(solution, kelvin, bench, shift=0.0):
    """Whether the reference started; a started reference with a false point that no second solve mended fails the run."""
    if not solution.started(kelvin, shift):
        return False
    if solution.faults:
        raise measure.MeasurementError(f"{bench}: false operating point: {'; '.join(solution.faults)}")
    return True
