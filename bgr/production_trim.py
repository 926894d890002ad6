"""Production trim: the code that centres a part's box, from Vref read at 27 C and 1.8 V, in either mode."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from bgr import model
from bgr.measure import MeasurementError

# The model at typical, written by `make typical_parameters` from the model bench
PARAMETERS = Path(__file__).resolve().parent / "typical_parameters.json"
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
FIRST_CODE = model.CENTRE
# VREF's source resistance with the filter bypassed (RST_N low), from an AC run at 10 mHz: 0.24 MOhm at
# tt, 0.22 to 0.28 MOhm from fast_hot to slow_cold. Open, the bypass leaves about 1 MOhm.
OUTPUT_OHMS = 0.24e6
# A 1 GOhm input reads 0.29 mV low, which the correction below takes back to within about 0.05 mV over
# process. A lower input resistance leaves more than that after correction, so it is refused.
LEAST_METER_OHMS = 1e9


@dataclass
class Plan:
    """The typical part's Vref over temperature and supply, as the bottom of the string and one step.

    Vref(T, VDD, code) = bottom + code x step, each a table over (supplies, temperatures).
    """

    temperature: numpy.ndarray
    supply: numpy.ndarray
    bottom: numpy.ndarray
    step: numpy.ndarray

    def at_trim(self, table):
        rows = [numpy.interp(TRIM_TEMPERATURE, self.temperature, row) for row in table]
        return float(numpy.interp(TRIM_SUPPLY, self.supply, rows))

    def vref(self, code):
        return self.bottom + code * self.step


def plan(parameters, corrected=False):
    """The typical curves from the model's parameters, with the curvature correction on or off."""
    bottom, step = [], []
    for supply in parameters.supply:
        points = [model.operating_point(parameters, temperature, supply, 0, corrected=corrected)
                  for temperature in parameters.temperature]
        bottom.append([point["obot"] for point in points])
        step.append([point["step"] for point in points])
    return Plan(parameters.temperature, parameters.supply, numpy.array(bottom), numpy.array(step))


def load_plan(path=PARAMETERS, corrected=False):
    return plan(model.load(path), corrected)


def predicted(plan, readings):
    """A part's Vref(T, VDD, code) for every code, from its readings {code: volts} at 27 C and 1.8 V.

    Most of a part's untrimmed error is PTAT (the pnp pair's IS, the mirror ratio, R2/R1), so its
    shift from the typical part is taken as PTAT through the first reading. A second reading sets the
    step that the part really has.
    """
    if not readings:
        raise MeasurementError("no Vref reading to trim from")
    for code, volts in readings.items():
        if not 0 <= code < model.CODES or not 0.9 < volts < 1.5:
            raise MeasurementError(f"a reading of {volts} V at code {code} is not a working part's")
    codes = sorted(readings)
    first = codes[0] if FIRST_CODE not in readings else FIRST_CODE
    step_scale = 1.0
    if len(codes) > 1:
        other = codes[-1] if codes[-1] != first else codes[0]
        measured_step = (readings[other] - readings[first]) / (other - first)
        step_scale = measured_step / plan.at_trim(plan.step)
        if not 0.5 < step_scale < 1.5:
            raise MeasurementError(f"the readings give a step of {measured_step * 1e3:.3f} mV, far from the "
                                   f"typical {plan.at_trim(plan.step) * 1e3:.3f} mV")
    shift = readings[first] - plan.at_trim(plan.vref(first))
    ptat = (plan.temperature + 273.15) / (TRIM_TEMPERATURE + 273.15)
    curves = numpy.array([plan.vref(first) + (code - first) * plan.step * step_scale + shift * ptat
                          for code in range(model.CODES)])
    return curves


def choose(plan, readings):
    """The code whose predicted box lies closest about 1.200 V, and its largest predicted error in %."""
    curves = predicted(plan, readings)
    errors = numpy.abs(curves - model.NOMINAL).reshape(model.CODES, -1).max(axis=1)
    code = int(numpy.argmin(errors))
    return code, errors[code] / model.NOMINAL * 100


def expected(plan, readings, code):
    """Vref that the part should read at a code, at 27 C and 1.8 V."""
    curves = predicted(plan, readings)
    rows = [numpy.interp(TRIM_TEMPERATURE, plan.temperature, row) for row in curves[code]]
    return float(numpy.interp(TRIM_SUPPLY, plan.supply, rows))


def loaded(volts, meter_ohms):
    """What a meter of this input resistance reads of VREF with the bypass closed."""
    return volts * meter_ohms / (meter_ohms + OUTPUT_OHMS)


def unloaded(reading, meter_ohms):
    """VREF from a meter's reading, with the bypass closed."""
    if not meter_ohms >= LEAST_METER_OHMS:
        raise MeasurementError(f"a meter of {meter_ohms:g} ohm loads VREF too much: at least {LEAST_METER_OHMS:g} ohm")
    return reading * (1 + OUTPUT_OHMS / meter_ohms)


def procedure(plan, read, meter_ohms=math.inf):
    """Read the centre code, predict, then read the predicted code to check it.

    read(code) returns the meter's reading of VREF at 27 C and 1.8 V, the mean of both static phases,
    taken with RST_N low so that the filter is bypassed. meter_ohms is the meter's input resistance, and
    each reading is corrected for it. When the check misses its prediction by more than half a step, the
    two readings give the part's own step and the code is chosen again and read once more.
    """
    half_step = plan.at_trim(plan.step) / 2

    def volts(code):
        return unloaded(read(code), meter_ohms)

    readings = {FIRST_CODE: volts(FIRST_CODE)}
    code, _ = choose(plan, readings)
    anticipated = expected(plan, readings, code)
    readings.setdefault(code, volts(code))
    checked = abs(readings[code] - anticipated) <= half_step
    if not checked:
        code, _ = choose(plan, readings)
        anticipated = expected(plan, readings, code)
        readings.setdefault(code, volts(code))
        checked = abs(readings[code] - anticipated) <= half_step
    curves = predicted(plan, readings)
    error = numpy.abs(curves[code] - model.NOMINAL).max() / model.NOMINAL * 100
    return {"code": code, "readings": readings, "predicted_error_pct": error, "checked": checked}


def reading(text):
    try:
        code, volts = text.split("=")
        return int(code), float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not CODE=VOLTS") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The trim code from Vref read at 27 C and 1.8 V with RST_N low, the "
                                                 "mean of both static phases. Give the reading at code 16, then the "
                                                 "reading at the code that it names.")
    parser.add_argument("readings", nargs="+", type=reading, metavar="CODE=VOLTS")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="the model's parameters at typical")
    parser.add_argument("--meter-ohms", type=float, required=True,
                        help=f"the meter's input resistance, at least {LEAST_METER_OHMS:g} ohm")
    parser.add_argument("--curve", action="store_true", help="the part is read and trimmed with CURVE_EN high")
    options = parser.parse_args(arguments)
    if len(dict(options.readings)) != len(options.readings):
        parser.error("a code is read twice")
    try:
        readings = {code: unloaded(volts, options.meter_ohms) for code, volts in options.readings}
        trim_plan = load_plan(options.parameters, options.curve)
        code, error = choose(trim_plan, readings)
        anticipated = expected(trim_plan, readings, code)
    except MeasurementError as error:
        print(f"production_trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"expected_v = {anticipated:.6f}")
    print(f"predicted_error_pct = {error:.3f}")
    if code in readings:
        checked = abs(readings[code] - anticipated) <= trim_plan.at_trim(trim_plan.step) / 2
        print(f"check = {'pass' if checked else 'fail'}")
        return 0 if checked else 2
    print(f"check = read code {code} and run again with both readings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
