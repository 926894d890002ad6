"""Stability bench: loop gain broken at GATE in both static phases; prints pm_deg and the unity-gain frequency.

The loop is opened in a copy of the top level, where the amplifier's output is renamed GATE_AMP and joined to
GATE through a probe: a series voltage source and a current source into GATE_AMP. Two AC runs, one with each
source, give the loop gain with both sides of the break loaded as in the circuit.
"""

import math
import os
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


def probe_file(raw, run):
    return raw.replace(".raw", f"_probe{run}.txt")


def deck(supply):
    def body(phase, raw, start):
        lines = ngspice.inputs(code=16, nodeset=start is None) + (start or [])
        # Dynamic gmin stepping in steps of 3, as in the psrr bench. With the default steps the slow_cold
        # point fell back to a transient op that had not settled.
        lines += [".option gminfactor=3", phases.TOLERANCE,
                  f".param supply={supply} phase_select={phase} probe_voltage=1 probe_current=0",
                  ".control", *phases.point_lines(phase, raw), "set wr_singlescale", "set wr_vecnames"]
        for run, (voltage, current) in enumerate([(1, 0), (0, 1)]):
            lines += [f"alterparam probe_voltage={voltage}", f"alterparam probe_current={current}", "reset",
                      "ac dec 20 1 100meg",
                      "let gate_real = real(v(xtop.gate))", "let gate_imaginary = imag(v(xtop.gate))",
                      "let probe_real = real(i(v.xtop.vprobe))", "let probe_imaginary = imag(i(v.xtop.vprobe))",
                      f"wrdata {probe_file(raw, run)} gate_real gate_imaginary probe_real probe_imaginary"]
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


def worst(found, started):
    """The smaller margin of the two static phases; a loop that never started has none to show."""
    return min(found["pm_deg_phase0"], found["pm_deg_phase1"]) if started else 0.0


def read_run(path):
    names = ["gate_real", "gate_imaginary", "probe_real", "probe_imaginary"]
    table = measure.read_table(path, names)
    gate = table["gate_real"] + 1j * table["gate_imaginary"]
    # ngspice's current runs from + (GATE) to - (GATE_AMP) inside the source, the opposite of ours
    current = -(table["probe_real"] + 1j * table["probe_imaginary"])
    return table["time"], (gate, current)


def measured():
    _, _, folder = ngspice.environment()
    try:
        supply, kelvin = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers: run this bench through signoff") from None
    solution = phases.solve("stability", deck(supply), [], kelvin, top=probed_top(ngspice.TOP.read_text()))
    started = phases.judged(solution, kelvin, "stability")
    found = {}
    for phase, point in solution.points.items():
        frequencies, run_voltage = read_run(folder / probe_file(point.raw, 0))
        _, run_current = read_run(folder / probe_file(point.raw, 1))
        gain = loop_gain(run_voltage, run_current)
        found[f"unity_khz_phase{phase}"], found[f"pm_deg_phase{phase}"] = margin(frequencies, gain)
        found[f"unity_khz_phase{phase}"] /= 1e3
        found[f"loop_gain_db_phase{phase}"] = 20 * math.log10(abs(gain[0]))
    found["pm_deg"] = worst(found, started)
    return found


def main():
    return measure.report("stability", measured)


if __name__ == "__main__":
    sys.exit(main())
