"""Behavioural model of the reference: Vref(T) from the core's equations and block parameters."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import interpolate, optimize

from bgr.measure import BOLTZMANN_OVER_Q, MeasurementError

NOMINAL = 1.200
CODES = 32
CENTRE = 16

# Units of each device, as drawn
Q1_UNITS, Q2_UNITS, Q3_UNITS = 2, 45, 2
R1_UNITS, R2_UNITS, RS_UNITS = 3, 36, 30
STEPS = CODES - 1
# Curvature correction: R0 from EA and from EB in units, Rc one unit each
R0_UNITS = 15

# Parameter tables that a parameter file must hold, with their shape in terms of
# (temperatures, currents, supplies)
TABLES = {
    "temperature": ("temperatures",),
    "pnp_current": ("currents",),
    "pnp_vbe": ("temperatures", "currents"),
    "unit_resistance": ("temperatures",),
    "shunt_resistance": ("temperatures",),
    "step_resistance": ("temperatures",),
    "supply": ("supplies",),
    "p1_ratio": ("supplies", "temperatures"),
    "p3_ratio": ("supplies", "temperatures"),
    "amplifier_offset": ("supplies", "temperatures"),
}

# The curvature correction's tables, needed only with the correction on: one unit of R0 and of Rc, and the
# voltages at R0's sensed end (sink) and at Rc's join, from a run of the correction block
CORRECTION_TABLES = {
    "r0_resistance": ("temperatures",),
    "rc_resistance": ("temperatures",),
    "sink_voltage": ("temperatures",),
    "join_voltage": ("temperatures",),
}


@dataclass
class Parameters:
    """Block parameters at one corner, each a table over temperature (and pnp current or supply).

    pnp_vbe is one pnp unit's VBE against its emitter current. The resistances are one unit each of
    R_U (R1, R2), Rs and the trim step. The ratios are P1's and P3's currents over P2's at the core's
    working point, and amplifier_offset is V(EB) - V(EA) that the amplifier holds, the mean of its
    two static phases.
    """

    temperature: numpy.ndarray
    pnp_current: numpy.ndarray
    pnp_vbe: numpy.ndarray
    unit_resistance: numpy.ndarray
    shunt_resistance: numpy.ndarray
    step_resistance: numpy.ndarray
    supply: numpy.ndarray
    p1_ratio: numpy.ndarray
    p3_ratio: numpy.ndarray
    amplifier_offset: numpy.ndarray
    chopped_offset: float = 0.0
    corner: str = ""
    r0_resistance: numpy.ndarray = None
    rc_resistance: numpy.ndarray = None
    sink_voltage: numpy.ndarray = None
    join_voltage: numpy.ndarray = None
    _vbe: object = field(default=None, repr=False, compare=False)

    def __post_init__(self):
        sizes = {"temperatures": len(self.temperature), "currents": len(self.pnp_current),
                 "supplies": len(self.supply)}
        for name, axes in TABLES.items():
            table = numpy.asarray(getattr(self, name), float)
            if table.shape != tuple(sizes[axis] for axis in axes):
                raise MeasurementError(f"parameter {name} has shape {table.shape}, not {axes}")
            if not numpy.all(numpy.isfinite(table)):
                raise MeasurementError(f"parameter {name} holds a value that is not finite")
            setattr(self, name, table)
        given = [name for name in CORRECTION_TABLES if getattr(self, name) is not None]
        if given and len(given) != len(CORRECTION_TABLES):
            raise MeasurementError(f"the correction's tables are not all given: only {', '.join(given)}")
        for name in given:
            table = numpy.asarray(getattr(self, name), float)
            if table.shape != (sizes["temperatures"],) or not numpy.all(numpy.isfinite(table)):
                raise MeasurementError(f"parameter {name} is not a finite table over the temperatures")
            setattr(self, name, table)
        if given and (numpy.any(self.r0_resistance <= 0) or numpy.any(self.rc_resistance <= 0)):
            raise MeasurementError("a resistance of the correction is not positive")
        if len(self.temperature) < 4 or numpy.any(numpy.diff(self.temperature) <= 0):
            raise MeasurementError("the temperatures are not four or more rising points")
        if numpy.any(numpy.diff(self.pnp_current) <= 0) or self.pnp_current[0] <= 0:
            raise MeasurementError("the pnp currents are not positive and rising")
        if numpy.any(numpy.diff(self.supply) <= 0):
            raise MeasurementError("the supplies are not rising")
        for name in ("unit_resistance", "shunt_resistance", "step_resistance", "p1_ratio", "p3_ratio"):
            if numpy.any(getattr(self, name) <= 0):
                raise MeasurementError(f"parameter {name} is not positive")
        if numpy.any(numpy.diff(self.pnp_vbe, axis=1) <= 0):
            raise MeasurementError("a pnp VBE does not rise with its current")
        self._vbe = interpolate.RectBivariateSpline(self.temperature, numpy.log(self.pnp_current), self.pnp_vbe,
                                                    kx=3, ky=3)

    def vbe(self, current, temperature):
        """One pnp unit's VBE at an emitter current, within the characterised range."""
        if not self.pnp_current[0] <= current <= self.pnp_current[-1]:
            raise MeasurementError(f"a pnp unit's current of {current:.3g} A lies outside the characterised "
                                   f"{self.pnp_current[0]:.3g} to {self.pnp_current[-1]:.3g} A")
        return float(self._vbe(temperature, math.log(current))[0, 0])

    def at(self, name, temperature, supply=None):
        """A table interpolated at one temperature, and at one supply for the tables that have one."""
        table = getattr(self, name)
        if table.ndim == 1:
            return float(numpy.interp(temperature, self.temperature, table))
        by_supply = [numpy.interp(temperature, self.temperature, row) for row in table]
        if supply is None or len(self.supply) == 1:
            return float(by_supply[0])
        return float(numpy.interp(supply, self.supply, by_supply))

    @property
    def has_correction(self):
        return self.r0_resistance is not None

    def to_json(self):
        names = list(TABLES) + (list(CORRECTION_TABLES) if self.has_correction else [])
        found = {name: numpy.asarray(getattr(self, name)).tolist() for name in names}
        return json.dumps({**found, "chopped_offset": self.chopped_offset, "corner": self.corner}, indent=1)


def load(path):
    """Parameters from a file written by the model bench; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path} is not a parameter file: {error}") from None
    if not isinstance(found, dict):
        raise MeasurementError(f"{path} is not a parameter file")
    missing = [name for name in TABLES if name not in found]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    known = list(TABLES) + list(CORRECTION_TABLES) + ["chopped_offset", "corner", "generated_by"]
    unknown = [name for name in found if name not in known]
    if unknown:
        raise MeasurementError(f"{path} has unknown entries {', '.join(unknown)}")
    try:
        tables = {name: numpy.array(found[name], float) for name in list(TABLES) + list(CORRECTION_TABLES)
                  if name in found}
        chopped = float(found.get("chopped_offset", 0.0))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    return Parameters(**tables, chopped_offset=chopped, corner=str(found.get("corner", "")))


@dataclass
class Deviations:
    """Mismatch of one part, as offsets from the parameters' nominal values.

    Each pnp group's VBE shift and the resistor groups' relative errors are functions of temperature
    (arrays on the parameters' grid); the mirror ratios and the residual offset likewise.
    """

    q1_vbe: numpy.ndarray = 0.0
    q2_vbe: numpy.ndarray = 0.0
    q3_vbe: numpy.ndarray = 0.0
    r1_error: numpy.ndarray = 0.0
    r2_error: numpy.ndarray = 0.0
    shunt_error: numpy.ndarray = 0.0
    step_error: numpy.ndarray = 0.0
    p1_ratio_error: numpy.ndarray = 0.0
    p3_ratio_error: numpy.ndarray = 0.0
    offset: numpy.ndarray = 0.0

    def at(self, name, grid, temperature, supplies=None, supply=None):
        """One deviation at a temperature; a table over (supplies, temperatures) also at a supply."""
        value = numpy.asarray(getattr(self, name), float)
        if value.ndim == 0:
            return float(value)
        if value.ndim == 1:
            return float(numpy.interp(temperature, grid, value))
        by_supply = [numpy.interp(temperature, grid, row) for row in value]
        return float(numpy.interp(supply, supplies, by_supply))


NOMINAL_PART = Deviations()


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def operating_point(parameters, temperature, supply, code=CENTRE, part=NOMINAL_PART, corrected=False):
    """The core's currents and node voltages at one temperature (C), supply and trim code.

    The amplifier holds V(EB) - V(EA) at its residual offset, P2 carries I2 and P1 r1 I2:
        VBE1(r1 I2 - Ic(EA)) = VBE2(IQ2) + IQ2 R1 - offset,  I2 = IQ2 + Ic(EB)
    With the curvature correction on, the block draws from each of EA and EB
        Ic(V) = (V - Vsink) / R0 + (V - Vjoin) / Rc
    and with it off, nothing. P3 carries I3 = r3 I2 into the string, and Q3 shares it with Rs:
        I3 = IQ3(VE3) + VE3 / Rs
        Vtap = VE3 + I3 (R2 + code R_step)
    """
    grid = parameters.temperature

    def deviation(name):
        return part.at(name, grid, temperature, parameters.supply, supply)

    unit = parameters.at("unit_resistance", temperature)
    r1 = R1_UNITS * unit * (1 + deviation("r1_error"))
    r2 = R2_UNITS * unit * (1 + deviation("r2_error"))
    shunt = RS_UNITS * parameters.at("shunt_resistance", temperature) * (1 + deviation("shunt_error"))
    step = parameters.at("step_resistance", temperature) * (1 + deviation("step_error"))
    p1_ratio = parameters.at("p1_ratio", temperature, supply) * (1 + deviation("p1_ratio_error"))
    p3_ratio = parameters.at("p3_ratio", temperature, supply) * (1 + deviation("p3_ratio_error"))
    offset = parameters.at("amplifier_offset", temperature, supply) + deviation("offset")

    def q1(current):
        return parameters.vbe(current / Q1_UNITS, temperature) + deviation("q1_vbe")

    def q2(current):
        return parameters.vbe(current / Q2_UNITS, temperature) + deviation("q2_vbe")

    def q3(current):
        return parameters.vbe(current / Q3_UNITS, temperature) + deviation("q3_vbe")

    if corrected and not parameters.has_correction:
        raise MeasurementError("the parameters hold no tables of the curvature correction")
    if corrected:
        r0 = R0_UNITS * parameters.at("r0_resistance", temperature)
        rc = parameters.at("rc_resistance", temperature)
        sink = parameters.at("sink_voltage", temperature)
        join = parameters.at("join_voltage", temperature)

        def drawn(volts):
            return (volts - sink) / r0 + (volts - join) / rc
    else:
        def drawn(volts):
            return 0.0

    # PTAT loop in Q2's current, bracketed inside the pnp table
    def q1_current(current):
        eb = q2(current) + current * r1
        return p1_ratio * (current + drawn(eb)) - drawn(eb - offset)

    def loop(current):
        return q2(current) + current * r1 - offset - q1(q1_current(current))

    low = parameters.pnp_current[0] * Q2_UNITS * 1.0001
    high = parameters.pnp_current[-1] * Q2_UNITS * 0.9999
    while high > low and q1_current(high) > parameters.pnp_current[-1] * Q1_UNITS:
        high *= 0.98
    if not high > low or not loop(low) < 0 < loop(high):
        raise MeasurementError(f"no core current within the pnp table at {temperature:g} C")
    q2_current = optimize.brentq(loop, low, high, xtol=1e-15, rtol=1e-12)
    eb = q2(q2_current) + q2_current * r1
    i2 = q2_current + drawn(eb)
    i3 = p3_ratio * i2

    # Q3 and its shunt
    def branch(emitter):
        return q3(i3 - emitter / shunt) - emitter

    top = shunt * (i3 - Q3_UNITS * parameters.pnp_current[0] * 1.0001)
    if not branch(0.0 + 1e-9) > 0 > branch(top):
        raise MeasurementError(f"Q3's share of the output current leaves the pnp table at {temperature:g} C")
    e3 = optimize.brentq(branch, 1e-9, top, xtol=1e-12, rtol=1e-12)
    tap = e3 + i3 * (r2 + code * step)
    return {
        "i2": i2, "i1": p1_ratio * i2, "i3": i3, "q3_current": i3 - e3 / shunt, "q2_current": q2_current,
        "ea": eb - offset, "eb": eb, "e3": e3,
        "obot": e3 + i3 * r2, "otop": e3 + i3 * (r2 + STEPS * step), "vref": tap,
        "step": i3 * step,
    }


def curve(parameters, code=CENTRE, supply=None, temperatures=None, part=NOMINAL_PART, corrected=False):
    """Vref at each temperature (the parameters' grid by default), at one supply and code."""
    supply = parameters.supply[len(parameters.supply) // 2] if supply is None else supply
    temperatures = parameters.temperature if temperatures is None else numpy.asarray(temperatures, float)
    return numpy.array([operating_point(parameters, t, supply, code, part, corrected)["vref"] for t in temperatures])


def box_ppm(temperatures, volts):
    """Box tempco of a curve, in ppm/C of its mean."""
    volts = numpy.asarray(volts, float)
    return (volts.max() - volts.min()) / (volts.mean() * (temperatures[-1] - temperatures[0])) * 1e6


def supply_gain(parameters, temperature=27.0, code=CENTRE):
    """dVref/dVDD over the characterised supplies, at one temperature."""
    low, high = parameters.supply[0], parameters.supply[-1]
    if high <= low:
        raise MeasurementError("the parameters hold one supply, so no supply gain")
    volts = [operating_point(parameters, temperature, supply, code)["vref"] for supply in (low, high)]
    return (volts[1] - volts[0]) / (high - low)
