"""Trim yield: model parts drawn with the transistor samples' spread, trimmed by the production procedure."""

import argparse
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy

from bgr import model, production_trim
from bgr.measure import MeasurementError

LIMIT_PCT = 1.0
MODES = {"CURVE_EN low": False, "CURVE_EN high": True}


def read_json(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None


def runs(folder):
    """The nominal run and the mismatch samples of a model bench run, each (parameters, units)."""
    nominal = folder / "tt"
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasurementError(f"{folder} holds no mismatch samples (tt_sample_*)")
    found = []
    for run in [nominal, *samples]:
        found.append((model.load(run / "parameters.json"), read_json(run / "units.json")))
    return found[0], found[1:]


def unit_deviations(nominal, samples):
    """Each sampled pnp unit's VBE shift at each group's current, and each resistor unit's relative error.

    The pnp shifts are taken at the currents that Q1's, Q2's and Q3's units carry in the typical part, so
    one unit's draw holds its shift at all three.
    """
    parameters, _ = nominal
    points = [model.operating_point(parameters, t, 1.8) for t in parameters.temperature]
    group_currents = {"q1": [p["i1"] / model.Q1_UNITS for p in points], "q2": [p["i2"] / model.Q2_UNITS for p in points],
                      "q3": [p["q3_current"] / model.Q3_UNITS for p in points]}
    log_currents = numpy.log(parameters.pnp_current)

    def at_groups(table):
        return numpy.concatenate([[numpy.interp(numpy.log(current), log_currents, row) for current, row in
                                   zip(group_currents[group], table)] for group in group_currents])

    typical = at_groups(parameters.pnp_vbe)
    pnp, resistors = [], {"unit": [], "shunt": [], "step": []}
    for _, units in samples:
        try:
            tables = numpy.array(units["pnp_vbe"], float)
            pnp += [at_groups(table) - typical for table in tables]
            for kind in resistors:
                nominal_values = getattr(parameters, {"unit": "unit_resistance", "shunt": "shunt_resistance",
                                                      "step": "step_resistance"}[kind])
                resistors[kind] += [numpy.array(values, float) / nominal_values - 1
                                    for values in units[f"{kind}_resistance"]]
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"a units file is garbled: {error}") from None
    return numpy.array(pnp), {kind: numpy.array(values) for kind, values in resistors.items()}


def block_deviations(nominal, samples):
    """Each sample's mirror ratios and held offset against the typical run, over supply and temperature."""
    parameters, _ = nominal
    rows = []
    for sample, _ in samples:
        rows.append(numpy.concatenate([(sample.p1_ratio / parameters.p1_ratio - 1).ravel(),
                                       (sample.p3_ratio / parameters.p3_ratio - 1).ravel(),
                                       (sample.amplifier_offset - parameters.amplifier_offset).ravel()]))
    return numpy.array(rows)


def correction_deviations(nominal, samples):
    """Each sample's correction block against the typical run: its sensed voltages and its resistors' errors."""
    parameters, _ = nominal
    if not parameters.has_correction or not all(sample.has_correction for sample, _ in samples):
        raise MeasurementError("a run holds no tables of the curvature correction")
    return numpy.array([numpy.concatenate([sample.sink_voltage - parameters.sink_voltage,
                                           sample.join_voltage - parameters.join_voltage,
                                           sample.r0_resistance / parameters.r0_resistance - 1,
                                           sample.rc_resistance / parameters.rc_resistance - 1])
                        for sample, _ in samples])


def drawer(observed, generator):
    """Draws with the observed vectors' covariance: random combinations of their deviations from the mean."""
    if len(observed) < 2:
        raise MeasurementError("a spread needs at least two samples")
    centred = observed - observed.mean(axis=0)
    scale = 1 / numpy.sqrt(len(observed) - 1)

    def draw(count=None):
        weights = generator.standard_normal(len(observed) if count is None else (count, len(observed)))
        return weights @ centred * scale

    return draw


class Part:
    """One model part: the typical parameters with drawn unit and block deviations."""

    def __init__(self, parameters, pnp_draw, resistor_draws, block_draw, correction_draw=None):
        count = len(parameters.temperature)
        units = pnp_draw(model.Q1_UNITS + model.Q2_UNITS + model.Q3_UNITS).reshape(-1, 3, count)
        q1, q2, q3 = (units[:model.Q1_UNITS, 0], units[model.Q1_UNITS:model.Q1_UNITS + model.Q2_UNITS, 1],
                      units[model.Q1_UNITS + model.Q2_UNITS:, 2])
        shape = parameters.p1_ratio.shape
        block = block_draw().reshape(3, *shape)
        self.steps = resistor_draws["step"](model.STEPS)
        self.parameters = parameters
        self.corrected = correction_draw is not None
        if self.corrected:
            sink, join, r0_error, rc_error = correction_draw().reshape(4, count)
            self.parameters = dataclasses.replace(
                parameters, sink_voltage=parameters.sink_voltage + sink, join_voltage=parameters.join_voltage + join,
                r0_resistance=parameters.r0_resistance * (1 + r0_error),
                rc_resistance=parameters.rc_resistance * (1 + rc_error))
        self.common = dict(
            q1_vbe=q1.mean(axis=0), q2_vbe=q2.mean(axis=0), q3_vbe=q3.mean(axis=0),
            r1_error=resistor_draws["unit"](model.R1_UNITS).mean(axis=0),
            r2_error=resistor_draws["unit"](model.R2_UNITS).mean(axis=0),
            shunt_error=resistor_draws["shunt"](model.RS_UNITS).mean(axis=0),
            p1_ratio_error=block[0], p3_ratio_error=block[1], offset=block[2])

    def deviations(self, code):
        """The string's steps below a tap set its position, so each code has its own step error."""
        step = self.steps[:code].mean(axis=0) if code else 0.0
        return model.Deviations(**self.common, step_error=step)

    def vref(self, code, temperature, supply):
        return model.operating_point(self.parameters, temperature, supply, code, self.deviations(code),
                                     self.corrected)["vref"]

    def curves(self, code):
        return numpy.array([[self.vref(code, t, supply) for t in self.parameters.temperature]
                            for supply in self.parameters.supply])


def simulate(nominal, samples, parts, seed, corrected=False):
    """Parts trimmed in one mode; the same seed draws the same core mismatch in both modes."""
    parameters, _ = nominal
    generator = numpy.random.default_rng(seed)
    pnp, resistors = unit_deviations(nominal, samples)
    pnp_draw = drawer(pnp, generator)
    resistor_draws = {kind: drawer(values, generator) for kind, values in resistors.items()}
    block_draw = drawer(block_deviations(nominal, samples), generator)
    # a generator of its own, so that the correction's draws leave the core's as in the other mode
    correction_draw = (drawer(correction_deviations(nominal, samples), numpy.random.default_rng([seed, 1]))
                       if corrected else None)
    plan = production_trim.plan(parameters, corrected)

    results = []
    for _ in range(parts):
        part = Part(parameters, pnp_draw, resistor_draws, block_draw, correction_draw)
        trimmed = production_trim.procedure(plan, lambda code: part.vref(code, production_trim.TRIM_TEMPERATURE,
                                                                          production_trim.TRIM_SUPPLY))
        curves = part.curves(trimmed["code"])
        results.append({"code": trimmed["code"], "checked": trimmed["checked"],
                        "untrimmed": trimmed["readings"][production_trim.FIRST_CODE], "curves": curves,
                        "error_pct": numpy.abs(curves - model.NOMINAL).max() / model.NOMINAL * 100})
    return results


# each group of the part's mismatch, by its field in model.Deviations
SOURCES = {"Q1's units": "q1_vbe", "Q2's units": "q2_vbe", "Q3's units": "q3_vbe", "R1": "r1_error",
           "R2": "r2_error", "Rs": "shunt_error", "trim steps below code 16": "step_error",
           "P1 against P2": "p1_ratio_error", "P3 against P2": "p3_ratio_error", "amplifier offset": "offset"}


def untrimmed_sources(nominal, samples, parts, seed):
    """The sigma of the untrimmed Vref at code 16, 27 C and 1.8 V that each source gives alone, in %.

    The parts are those that simulate() draws with the same seed, correction off; each source keeps its
    own deviation and the others are set to nominal.
    """
    parameters, _ = nominal
    generator = numpy.random.default_rng(seed)
    pnp, resistors = unit_deviations(nominal, samples)
    pnp_draw = drawer(pnp, generator)
    resistor_draws = {kind: drawer(values, generator) for kind, values in resistors.items()}
    block_draw = drawer(block_deviations(nominal, samples), generator)
    readings = {name: [] for name in SOURCES}
    for _ in range(parts):
        part = Part(parameters, pnp_draw, resistor_draws, block_draw)
        deviations = part.deviations(model.CENTRE)
        for name, field in SOURCES.items():
            alone = model.Deviations(**{field: getattr(deviations, field)})
            readings[name].append(model.operating_point(parameters, production_trim.TRIM_TEMPERATURE,
                                                        production_trim.TRIM_SUPPLY, model.CENTRE, alone)["vref"])
    return {name: float(numpy.std(values, ddof=1) / model.NOMINAL * 100) for name, values in readings.items()}


def summary(results, temperatures, supplies):
    errors = numpy.array([result["error_pct"] for result in results])
    curves = numpy.array([result["curves"] for result in results])
    untrimmed = (numpy.array([result["untrimmed"] for result in results]) - model.NOMINAL) / model.NOMINAL * 100
    codes = numpy.array([result["code"] for result in results])
    return {
        "parts": len(results),
        "yield_pct": float(numpy.mean(errors <= LIMIT_PCT) * 100),
        "error_mean_pct": float(errors.mean()), "error_p99_pct": float(numpy.percentile(errors, 99)),
        "error_worst_pct": float(errors.max()),
        "untrimmed_mean_pct": float(untrimmed.mean()), "untrimmed_sigma_pct": float(untrimmed.std(ddof=1)),
        "codes": (int(codes.min()), int(codes.max())),
        "checked_pct": float(numpy.mean([result["checked"] for result in results]) * 100),
        "by_temperature": {t: (float(curves[:, :, index].mean()), float(curves[:, :, index].std(ddof=1)),
                               float(curves[:, :, index].min()), float(curves[:, :, index].max()))
                           for index, t in enumerate(temperatures)},
        "errors": errors, "curves": curves,
    }


def markdown(modes, run, sources=None):
    """One table of figures with a column for each mode, the untrimmed sigma by source, then each mode's
    trimmed Vref over temperature."""
    names = list(modes)

    def row(label, text):
        return f"| {label} | " + " | ".join(text(modes[name]) for name in names) + " |"

    lines = [f"Generated by `make yield` (bgr/trim_yield.py) from {run}.", "",
             "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
             row("Model parts", lambda found: f"{found['parts']}"),
             row(f"Trim yield, error within {LIMIT_PCT:g}% from -40 to 125 C and 1.62 to 1.98 V",
                 lambda found: f"{found['yield_pct']:.1f}%"),
             row("Largest error after trim, mean / 99th percentile / worst",
                 lambda found: f"{found['error_mean_pct']:.3f}% / {found['error_p99_pct']:.3f}% / "
                               f"{found['error_worst_pct']:.3f}%"),
             row("Untrimmed Vref at code 16, 27 C and 1.8 V, mean and sigma from 1.200 V",
                 lambda found: f"{found['untrimmed_mean_pct']:+.3f}%, {found['untrimmed_sigma_pct']:.3f}%"),
             row("Codes chosen", lambda found: f"{found['codes'][0]} to {found['codes'][1]}"),
             row("Check reading within half a step of its prediction", lambda found: f"{found['checked_pct']:.1f}%")]
    if sources:
        total = modes[names[0]]["untrimmed_sigma_pct"]
        lines += ["", f"Untrimmed sigma by source, {names[0]}, each source alone (sum of squares "
                      f"{numpy.sqrt(sum(value ** 2 for value in sources.values())):.3f}% against {total:.3f}% "
                      "for all together):", "", "| Source | Sigma | Share of the variance |", "|---|---|---|"]
        for name, value in sorted(sources.items(), key=lambda item: -item[1]):
            lines.append(f"| {name} | {value:.3f}% | {value ** 2 / total ** 2 * 100:.0f}% |")
    for name in names:
        lines += ["", f"{name}:", "", "| Temperature | Trimmed Vref mean, all supplies | Sigma | Lowest | Highest |",
                  "|---|---|---|---|---|"]
        for temperature, (mean, sigma, low, high) in modes[name]["by_temperature"].items():
            lines.append(f"| {temperature:g} C | {mean:.5f} V | {sigma * 1e3:.3f} mV | {low:.5f} V | {high:.5f} V |")
    return "\n".join(lines) + "\n"


def plot(modes, temperatures, run, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    colours = ["tab:blue", "tab:orange"]
    for (name, found), colour in zip(modes.items(), colours):
        for curve in found["curves"][:200, 1, :]:
            left.plot(temperatures, curve * 1e3 - 1200, color=colour, alpha=0.06, linewidth=0.8)
        right.hist(found["errors"], bins=40, color=colour, alpha=0.6,
                   label=f"{name}, yield {found['yield_pct']:.1f}%")
    for limit in (-12, 12):
        left.axhline(limit, color="tab:red", linewidth=1)
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("Vref - 1.200 V at 1.8 V (mV)")
    left.set_title("200 trimmed model parts a mode", fontsize=10)
    right.axvline(LIMIT_PCT, color="tab:red", linewidth=1)
    right.set_xlabel("Largest |Vref - 1.200 V| after trim (%)")
    right.set_ylabel("Parts")
    right.set_title(f"{next(iter(modes.values()))['parts']} parts a mode", fontsize=10)
    right.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Model, {run}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the model bench's spec folder of a mismatch run (spec/model)")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run", help="what made the folder, for the report; by default the commit")
    parser.add_argument("--markdown", type=Path)
    parser.add_argument("--plot", type=Path)
    options = parser.parse_args(arguments)
    run = options.run
    if run is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        run = f"signoff sim model at tt with mismatch samples, extracted core, commit {commit or 'unknown'}"
    try:
        nominal, samples = runs(options.folder)
        modes = {name: summary(simulate(nominal, samples, options.parts, options.seed, corrected),
                               nominal[0].temperature, nominal[0].supply)
                 for name, corrected in MODES.items()}
        sources = untrimmed_sources(nominal, samples, options.parts, options.seed)
    except MeasurementError as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    text = markdown(modes, f"{run}, {len(samples)} transistor samples, {options.parts} model parts a mode, "
                           f"seed {options.seed}", sources)
    print(text)
    if options.markdown:
        options.markdown.write_text(text)
    if options.plot:
        plot(modes, nominal[0].temperature, f"{run}, seed {options.seed}", options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
