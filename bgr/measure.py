"""Figures from ngspice results: period averages, settling, offset, tempco and PSRR."""

import math
import re
import sys
from pathlib import Path

import numpy

CHOP_PERIOD = 2e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BOLTZMANN_OVER_Q = 8.617333262e-5


class MeasurementError(Exception):
    """A result that is missing, garbled or outside what the figure can be taken from."""


def report(bench, measured):
    """Print a bench's figures as 'name = value', or its error on stderr with exit code 1."""
    try:
        found = measured()
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


def read_printed(path, names):
    """The last value printed as 'name = number' in an ngspice log, or as a .meas result with its window."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"{path} prints no value for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not all(map(math.isfinite, values.values())):
        raise MeasurementError(f"{path} prints a value that is not finite: {values}")
    return values


def check_converged(path):
    """Fail if an operating point in the log was only reached by ngspice's transient fallback.

    ngspice 45 runs a transient op when gmin and source stepping fail, and that can settle anywhere.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if re.search(r"transient op started", path.read_text(errors="replace"), re.I):
        raise MeasurementError(f"an operating point fell back to a transient op; see {path}")


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    try:
        data = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    steps = numpy.diff(data[:, 0])
    if not numpy.all(numpy.isfinite(data)) or numpy.any(steps < 0):
        raise MeasurementError(f"{path}: the scale is not increasing, or a value is not finite")

    # ngspice's steps at a clock edge can be shorter than wrdata's eleven digits resolve (10 fs at
    # 100 us), so a time can repeat: keep the last row of each.
    data = data[numpy.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    table = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasurementError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table


def read_solution(path):
    """{vector: values over the points} from an ASCII rawfile of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    head, separator, values = path.read_text(errors="replace").partition("\nValues:\n")
    variables = re.search(r"(?ms)^Variables:\n(.*)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not separator or not variables or not points or not re.search(r"(?m)^Flags:\s*real\b", head):
        raise MeasurementError(f"{path} is not an ASCII rawfile of real vectors")
    rows = [line.split() for line in variables[1].splitlines() if line.strip()]
    if not rows or any(len(row) < 2 or row[0] != str(index) for index, row in enumerate(rows)):
        raise MeasurementError(f"{path}: the list of variables is garbled")
    names, count, words = [row[1] for row in rows], int(points[1]), values.split()
    if count < 1 or len(words) != count * (len(names) + 1):
        raise MeasurementError(f"{path} holds {len(words)} numbers for {count} points of {len(names)} vectors")
    try:
        table = numpy.array(words, float).reshape(count, len(names) + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(count)) or not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path}: the points are out of order, or a value is not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def read_raw(path):
    """{variable: value} of a one-point ASCII rawfile, as ngspice writes a noise summary."""
    solution = read_solution(path)
    if any(len(values) != 1 for values in solution.values()):
        raise MeasurementError(f"{path} holds more than one point")
    return {name: float(values[0]) for name, values in solution.items()}


def window_mean(time, value, start, end):
    """Time average over [start, end], on a scale that need not be uniform."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(points, time, value)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (end - start))


def period_means(time, value, count, period=CHOP_PERIOD, end=None):
    """Means over the last `count` whole periods before `end`, oldest first."""
    end = time[-1] if end is None else end
    return numpy.array([window_mean(time, value, end - (count - index) * period, end - (count - index - 1) * period)
                        for index in range(count)])


def edges(time, value, threshold, rising=True):
    """Times at which value crosses threshold upwards (or downwards), interpolated between samples."""
    above = value >= threshold
    index = numpy.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def paired_delays(reference, other, reach):
    """For each time in reference, the one time of other within reach of it, less the reference time."""
    other = numpy.asarray(other, float)
    delays = []
    for moment in reference:
        near = other[numpy.abs(other - moment) <= reach]
        if len(near) != 1:
            raise MeasurementError(f"{len(near)} matching edges within {reach * 1e9:g} ns of the edge at {moment * 1e6:.4f} us")
        delays.append(near[0] - moment)
    if not delays:
        raise MeasurementError("no edges to pair")
    return numpy.array(delays)


def phase_timing(time, phases, supply, reach=50e-9):
    """Non-overlap, output lag and complement skew of the chopper phases, in seconds, over the record.

    phases maps pi1, pi1b, pi2, pi2b, po1, po1b, po2, po2b to their waveforms. The dead time is the smallest
    delay from one phase's fall to the other's rise, at half the supply, over both pairs and both directions;
    a negative value is an overlap. The lag is an output phase's edge less the input phase's, for either edge
    of either phase, and the skew is the largest mismatch between a phase and its complement.
    """
    threshold = supply / 2
    rise = {name: edges(time, wave, threshold, True) for name, wave in phases.items()}
    fall = {name: edges(time, wave, threshold, False) for name, wave in phases.items()}

    # An edge within reach of either end of the record may have lost its partner.
    def pairs(reference, other):
        inside = reference[(reference >= time[0] + reach) & (reference <= time[-1] - reach)]
        return paired_delays(inside, other, reach)

    dead = []
    for first, second in (("pi1", "pi2"), ("po1", "po2")):
        dead.append(pairs(fall[first], rise[second]))
        dead.append(pairs(fall[second], rise[first]))
    lag = [pairs(crossing[f"pi{phase}"], crossing[f"po{phase}"]) for phase in (1, 2) for crossing in (rise, fall)]
    skew = [pairs(rise[name], fall[f"{name}b"]) for name in ("pi1", "pi2", "po1", "po2")]
    skew += [pairs(fall[name], rise[f"{name}b"]) for name in ("pi1", "pi2", "po1", "po2")]
    lag = numpy.concatenate(lag)
    return {"dead_time": float(numpy.concatenate(dead).min()), "lag_max": float(lag.max()), "lag_min": float(lag.min()),
            "skew": float(numpy.abs(numpy.concatenate(skew)).max())}


def check_chopping(time, phase, supply, period=CHOP_PERIOD, tolerance=0.01):
    """Fail unless the phase signal rose once every chop period over the record.

    ngspice can step over a flip-flop's internal transition and drop a count of the divider, so every
    transient that relies on chopping checks its phase before its figures are taken.
    """
    rises = edges(time, phase, supply / 2)
    expected = int((time[-1] - time[0]) / period)
    spacing = numpy.diff(rises)
    if len(rises) < max(expected, 2) or numpy.any(numpy.abs(spacing - period) > tolerance * period):
        found = ", ".join(f"{value * 1e6:.3f}" for value in spacing[:8])
        raise MeasurementError(f"the input phase did not rise every {period * 1e6:g} us: {len(rises)} edges in "
                               f"{(time[-1] - time[0]) * 1e6:.1f} us, spaced {found or 'never'} us")
    return float(numpy.mean(spacing))


def peak_to_peak(time, value, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {end:g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise MeasurementError("too few points in the window for a peak-to-peak figure")
    return float(value[inside].max() - value[inside].min())


def settle_time(time, value, final, tolerance, start=0.0, period=CHOP_PERIOD):
    """The time after `start` from which every sliding period mean stays within tolerance (a fraction) of final.

    Each mean is taken over the period that ends at the time it is assigned to, so a step is seen one period late
    at worst, as an instrument that averages over a chop period would see it.
    """
    # ngspice's first written point can come a step after 0
    if time[-1] < start + 2 * period or time[0] > start + period / 100:
        raise MeasurementError("the run does not cover two periods after the start")
    grid = numpy.arange(start + period, time[-1], period / 200)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((value[1:] + value[:-1]) * numpy.diff(time) / 2)))
    area = numpy.interp(grid, time, cumulative) - numpy.interp(grid - period, time, cumulative)
    means = area / period
    outside = numpy.abs(means - final) > tolerance * abs(final)
    if not outside.any():
        return float(start)
    last = numpy.flatnonzero(outside)[-1]
    if last == len(grid) - 1:
        return math.inf
    return float(grid[last + 1] - start)


def residual_offset(static_difference, chopped_tap, static_tap, gain):
    """Input-referred residual offset of the chopped loop, in volts, as a magnitude.

    static_difference is the mean over the two static phases of V(EB) - V(EA); the second term is what chopping
    adds, seen as the shift of the chopped tap voltage from the static mean, referred back through the gain from
    EB - EA to the tap.
    """
    if not gain > 1:
        raise MeasurementError(f"the gain from the core to the tap is {gain:g}, not a working core")
    return abs(static_difference + (chopped_tap - static_tap) / gain)


# Q2's units over Q1's
DENSITY_RATIO = 22.5


def core_current_ratio(r1_voltage, kelvin):
    """Core current against its design value: the drop on R1 against VT ln N, which it equals when the loop holds."""
    return r1_voltage / (BOLTZMANN_OVER_Q * kelvin * math.log(DENSITY_RATIO))


def operating(reference, r1_voltage, kelvin, low=1.164, high=1.236, spread=0.3):
    """Whether the reference started: its output in range and the core current within 30% of design."""
    return low <= reference <= high and abs(core_current_ratio(r1_voltage, kelvin) - 1) <= spread


# Static operating points
# The loop holds the drop on R1 off VT ln N by the amplifier's raw offset in each static phase, and we
# allow for a raw offset of 4 mV. The mean of the two phases carries no offset.
RAW_OFFSET = 4e-3
CURRENT_TOLERANCE = 0.03
# The filter carries no DC current, so a closed bypass has only leakage across it.
BYPASS_VOLTS = 5e-6
# Every branch copies the core current, so the supply current follows the drop on R1, which the raw offset
# moves apart in the two phases (11% at -40 C for a raw offset of 2.3 mV). Per volt on R1 the phases agree
# within 0.3%; a false point that starves a branch draws a third less.
SUPPLY_AGREEMENT = 0.1


def point_faults(point, kelvin):
    """What marks one static phase's point as false: a voltage across the closed bypass, or a core current far off.

    point holds vref, r1 (the drop on R1) and bypass (VTAP - VREF), in volts.
    """
    wanted = ("vref", "r1", "bypass")
    if not all(isinstance(point.get(name), (int, float)) and math.isfinite(point[name]) for name in wanted):
        raise MeasurementError(f"an operating point needs finite {', '.join(wanted)}: {point}")
    design = core_current_ratio(1.0, kelvin) ** -1
    faults = []
    if not abs(point["bypass"]) <= BYPASS_VOLTS:
        faults.append(f"{point['bypass'] * 1e6:.4g} uV across the closed bypass")
    if not abs(point["r1"] - design) <= RAW_OFFSET + CURRENT_TOLERANCE * design:
        faults.append(f"{point['r1'] * 1e3:.4g} mV on R1 against {design * 1e3:.4g} mV")
    return faults


def pair_faults(points, kelvin):
    """Faults of both static phases' points: each point's own, their mean core current, and their supply currents
    per volt on R1.

    points is [phase 1, phase 2], each as point_faults takes it, with idd (the supply current, in amperes).
    """
    faults = [f"phase {phase + 1}: {fault}" for phase, point in enumerate(points) for fault in point_faults(point, kelvin)]
    ratio = core_current_ratio((points[0]["r1"] + points[1]["r1"]) / 2, kelvin)
    if not abs(ratio - 1) <= CURRENT_TOLERANCE:
        faults.append(f"the mean core current is {ratio:.4f} times its design value")
    supplies = [point.get("idd") for point in points]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in supplies):
        raise MeasurementError(f"the phases' supply currents are not both positive numbers: {supplies}")
    if not all(point["r1"] > 0 for point in points):
        return faults + ["a phase has no current in R1"]
    per_volt = [supply / point["r1"] for supply, point in zip(supplies, points)]
    if not abs(per_volt[0] - per_volt[1]) <= SUPPLY_AGREEMENT * abs(per_volt[0] + per_volt[1]) / 2:
        faults.append(f"the phases draw {supplies[0] * 1e6:.4g} and {supplies[1] * 1e6:.4g} uA "
                      f"with {points[0]['r1'] * 1e3:.4g} and {points[1]['r1'] * 1e3:.4g} mV on R1")
    return faults


def started(points, kelvin, shift=0.0):
    """Whether the reference started, judged on the mean of its static phases as the DC figures are.

    shift moves the output's window, for a code away from the centre.
    """
    return operating(sum(point["vref"] for point in points) / len(points),
                     sum(point["r1"] for point in points) / len(points), kelvin, low=1.164 + shift, high=1.236 + shift)


def box_ppm(temperatures, volts):
    """Box-method tempco: the spread of the curve over its temperature span and its mean, in ppm/C."""
    temperatures, volts = numpy.asarray(temperatures, float), numpy.asarray(volts, float)
    if len(volts) < 2 or len(temperatures) != len(volts):
        raise MeasurementError("a tempco needs a curve of two points or more")
    span = temperatures.max() - temperatures.min()
    return float((volts.max() - volts.min()) / volts.mean() / span * 1e6)


def worst_error_pct(volts, nominal=1.2):
    volts = numpy.asarray(volts, float)
    if volts.size == 0:
        raise MeasurementError("no values to take an error from")
    return float(numpy.abs(volts - nominal).max() / nominal * 100)


def rejection_db(gains):
    """Supply rejection from the small-signal gains VDD to VREF of the static phases, averaged as chopping would."""
    gain = abs(numpy.mean(numpy.asarray(gains, complex)))
    if gain == 0:
        raise MeasurementError("a zero supply gain: the output is not connected")
    return float(-20 * math.log10(gain))
