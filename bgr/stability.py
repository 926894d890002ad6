"""Stability bench: the reference loop broken at GATE and the mirror's cascode loop broken at the upper gate of
P3, both static phases; prints pm_deg, cascode_pm_deg and their unity-gain frequencies.

Each loop is opened in a copy of its block, where the amplifier's output is renamed and joined to the node it
drove through a probe: a series voltage source and a current source into the amplifier's side. Two AC runs,
one with each source, give the loop gain with both sides of the break loaded as in the circuit. The copy of
the mirror is its schematic.
"""

import math
import re
import sys

import numpy

from bgr import measure, ngspice, phases


def probed_top(text):
    """bgr_top with the amplifier's output on GATE_AMP and the probe between it and GATE."""
    amplifier = re.compile(r"(?m)^(xamp\s.*?\s)GATE(\s.*bgr_amp\s*)$")
    if len(amplifier.findall(text)) != 1:
        raise measure.MeasurementError("bgr_top has no single amplifier instance driving GATE")
    text = amplifier.sub(r"\1GATE_AMP\2", text)
    probe = "vprobe GATE GATE_AMP dc 0 ac {probe_voltage}\niprobe 0 GATE_AMP dc 0 ac {probe_current}\n"
    return text.replace(".ends bgr_top", probe + ".ends bgr_top")


MIRROR = ngspice.ROOT / "design" / "bgr_mirror.spice"
# loop: (the node the amplifier drives, the probe's voltage source, the parameters that set its two sources)
LOOPS = {"": ("xtop.gate", "v.xtop.vprobe", "probe"),
         "cascode_": ("xtop.xmirror.boost_gate", "v.xtop.xmirror.vcascode", "cascode")}
# The reference loop's load at GATE is the mirror's gates and C_GATE, which the amplifier's model below
# assumes. The cascode's load, P3's upper gate, couples back to the cascode amplifier's input, so that loop
# takes Middlebrook's rule.
GAIN = {"": lambda voltage, current: loop_gain(voltage, current),
        "cascode_": lambda voltage, current: middlebrook(voltage, current)}


def probed_mirror(text):
    """bgr_mirror as bgr_mirror_probed, with the cascode amplifier's output on BOOST and the probe between it and
    the upper gate of P3."""
    cascode = re.compile(r"(?m)^(xp3_cascode\s+\S+\s+)boost(\s)")
    if len(cascode.findall(text)) != 1 or ".ends bgr_mirror" not in text:
        raise measure.MeasurementError("bgr_mirror has no single upper device of P3 on the cascode amplifier")
    text = cascode.sub(r"\1boost_gate\2", text).replace(".subckt bgr_mirror ", ".subckt bgr_mirror_probed ")
    probe = "vcascode boost_gate boost dc 0 ac {cascode_voltage}\nicascode 0 boost dc 0 ac {cascode_current}\n"
    return text.replace(".ends bgr_mirror", probe + ".ends bgr_mirror_probed")


def probe_file(raw, loop, run):
    return raw.replace(".raw", f"_{loop or 'reference_'}probe{run}.txt")


def deck(supply):
    def body(phase, raw, start):
        lines = ngspice.inputs(code=16, nodeset=start is None) + (start or [])
        # Dynamic gmin stepping in steps of 3, as in the psrr bench. With the default steps the slow_cold
        # point fell back to a transient op that had not settled.
        lines += [".option gminfactor=3", phases.TOLERANCE,
                  f".param supply={supply} phase_select={phase} probe_voltage=0 probe_current=0 cascode_voltage=0 "
                  "cascode_current=0", ".control", *phases.point_lines(phase, raw), "set wr_singlescale", "set wr_vecnames"]
        for loop, (node, source, name) in LOOPS.items():
            for run, (voltage, current) in enumerate([(1, 0), (0, 1)]):
                lines += [f"alterparam {name}_voltage={voltage}", f"alterparam {name}_current={current}", "reset",
                          "ac dec 20 1 100meg",
                          f"let gate_real = real(v({node}))", f"let gate_imaginary = imag(v({node}))",
                          f"let probe_real = real(i({source}))", f"let probe_imaginary = imag(i({source}))",
                          f"wrdata {probe_file(raw, loop, run)} gate_real gate_imaginary probe_real probe_imaginary"]
            lines += [f"alterparam {name}_voltage=0", f"alterparam {name}_current=0"]
        return lines + [".endc"]
    return body


def loop_gain(run_voltage, run_current):
    """Loop gain T from the two injections.

    With the amplifier a source -A v(GATE) behind Z_s into GATE_AMP, the load Z_L from GATE, Vi = V(GATE) -
    V(GATE_AMP) and a current Ii into GATE_AMP: run 1 (Vi = 1) and run 2 (Ii = 1) give Z_L, Z_s and A, and
    T = A Z_L / (Z_s + Z_L). Each run is (V(GATE), current from GATE_AMP to GATE).
    """
    gate1, current1 = run_voltage
    gate2, current2 = run_current
    load = gate2 / current2
    if not numpy.allclose(gate1 / current1, load, rtol=1e-2):
        raise measure.MeasurementError("the two probe runs disagree on the load impedance")
    source = 1 / (current1 - (current2 - 1) * gate1 / gate2)
    gain = -(current2 - 1) * source / gate2 - 1
    return gain * load / (source + load)


def middlebrook(run_voltage, run_current):
    """Loop gain T from the two injections by Middlebrook's rule, which assumes nothing of either side.

    Each run is (V of the driven side, current into it); the driving side sits 1 V lower in the voltage run
    and gets the injected 1 A in the current run. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    gate1, _ = run_voltage
    _, current2 = run_current
    voltage_ratio = -(gate1 - 1) / gate1
    current_ratio = -(current2 - 1) / current2
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequencies, gain):
    """Unity-gain frequency and phase margin of the loop gain T, positive at low frequency for negative feedback."""
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1 or gain[0].real <= 0:
        raise measure.MeasurementError(f"the loop gain at {frequencies[0]:g} Hz is {gain[0]:.3g}, not a negative-feedback loop")
    below = numpy.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise measure.MeasurementError("the loop gain never falls below 1 in the sweep")
    index = below[0]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = math.exp(math.log(frequencies[index - 1]) + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    phase = numpy.unwrap(numpy.angle(gain))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossing, 180 + math.degrees(angle)


def worst(found, started, loop=""):
    """The smaller margin of the two static phases; a loop that never started has none to show."""
    return min(found[f"{loop}pm_deg_phase0"], found[f"{loop}pm_deg_phase1"]) if started else 0.0


def read_run(path):
    names = ["gate_real", "gate_imaginary", "probe_real", "probe_imaginary"]
    table = measure.read_table(path, names)
    gate = table["gate_real"] + 1j * table["gate_imaginary"]
    # ngspice's current runs from + (GATE) to - (GATE_AMP) inside the source, the opposite of ours
    current = -(table["probe_real"] + 1j * table["probe_imaginary"])
    return table["time"], (gate, current)


def measured():
    _, _, folder = ngspice.environment()
    supply, kelvin = phases.corner()
    top = probed_mirror(MIRROR.read_text()) + "\n" + probed_top(ngspice.TOP.read_text()).replace(" bgr_mirror\n", " bgr_mirror_probed\n")
    solution = phases.solve("stability", deck(supply), [], kelvin, top=top)
    started = phases.judged(solution, kelvin, "stability")
    found = {}
    for loop in LOOPS:
        for phase, point in solution.points.items():
            frequencies, run_voltage = read_run(folder / probe_file(point.raw, loop, 0))
            _, run_current = read_run(folder / probe_file(point.raw, loop, 1))
            gain = GAIN[loop](run_voltage, run_current)
            unity, found[f"{loop}pm_deg_phase{phase}"] = margin(frequencies, gain)
            found[f"{loop}unity_khz_phase{phase}"] = unity / 1e3
            found[f"{loop}loop_gain_db_phase{phase}"] = 20 * math.log10(abs(gain[0]))
        found[f"{loop}pm_deg"] = worst(found, started, loop)
    return found


def main():
    return measure.report("stability", measured)


if __name__ == "__main__":
    sys.exit(main())
