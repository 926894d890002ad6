"""Model bench: block runs give the model's parameters, and its Vref(T) is held against the transistors."""

import json
import os
import sys

import numpy

from bgr import measure, model, ngspice, trim

TEMPERATURES = numpy.arange(-40.0, 125.0 + 1e-6, 15.0)
SUPPLIES = (1.62, 1.8, 1.98)
# One pnp unit's emitter current: Q2's units carry 0.1 uA at -40 C and Q1's about 4.5 uA at 125 C with the
# correction's share
PNP_CURRENTS = numpy.arange(0.05e-6, 6.0e-6 + 1e-12, 0.05e-6)
# P1's and P3's currents over P2's as drawn: P1 and P2 have two legs each, P3 one
DRAWN_P1_RATIO = 1.0
DRAWN_P3_RATIO = 0.5
# Units drawn alone for the mismatch spread, each its own instance
PNP_SPREAD_UNITS = 8
RESISTOR_SPREAD_UNITS = {"unit": 8, "shunt": 4, "step": 4, "r0": 4, "rc": 2}
RESISTOR_SIZES = {"unit": "w=1.41 l=18", "shunt": "w=1.41 l=76.4", "step": "w=8.71 l=19.655", "r0": "w=0.35 l=98",
                  "rc": "w=0.35 l=46.6"}
# Transresistance from P2's current error to the amplifier's input, in place of the core
SERVO_OHMS = 1e8
# The chopped run: a servo near R1 keeps the loop near its 50 kHz, which settles in 30 us
CHOP_SERVO_OHMS = 20e3
CHOP_RUN = 60e-6
CHOP_PERIODS = 10
CHOP_AGREEMENT = 2e-6
TRIM_TEMPERATURE = 27.0
# Static phases as the generator holds them: phase 1 closes PI1 and PO1
PHASE_LEVELS = {0: {"po1": 1, "po1b": 0, "po2": 0, "po2b": 1}, 1: {"po1": 0, "po1b": 1, "po2": 1, "po2b": 0}}
CODE = model.CENTRE


def sweep_text(values):
    return f"dc ie {values[0]:.6g} {values[-1]:.6g} {values[1] - values[0]:.6g} temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}"


def units_deck():
    """One pnp unit swept in emitter current, copies of it and the resistor units, at every temperature."""
    lines = ["vsense 0 ie_in dc 0", "ie ie_in e0 dc 1u", "xq0 0 0 e0 sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    for unit in range(1, PNP_SPREAD_UNITS):
        lines += [f"f{unit} 0 e{unit} vsense 1", f"xq{unit} 0 0 e{unit} sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    saved = [f"v(e{unit})" for unit in range(PNP_SPREAD_UNITS)]
    for kind, count in RESISTOR_SPREAD_UNITS.items():
        for unit in range(count):
            lines += [f"v{kind}{unit} {kind}{unit} 0 dc 1",
                      f"x{kind}{unit} {kind}{unit} 0 0 sky130_fd_pr__res_high_po {RESISTOR_SIZES[kind]}"]
            saved.append(f"i(v{kind}{unit})")
    return lines + [".control", sweep_text(PNP_CURRENTS), "set filetype=ascii", f"write units.raw {' '.join(saved)}",
                    ".endc"]


def grid_shape(values, name):
    rows = len(TEMPERATURES)
    if len(values) % rows:
        raise measure.MeasurementError(f"{name} holds {len(values)} points, not a whole sweep at {rows} temperatures")
    return numpy.asarray(values).reshape(rows, -1)


def read_units(solution):
    """pnp VBE tables [unit, temperature, current] and resistances [unit, temperature] from the units run."""
    def vector(name):
        if name not in solution:
            raise measure.MeasurementError(f"the units run wrote no {name}")
        return grid_shape(solution[name], name)

    vbe = numpy.array([vector(f"v(e{unit})") for unit in range(PNP_SPREAD_UNITS)])
    if vbe.shape[2] != len(PNP_CURRENTS):
        raise measure.MeasurementError(f"the pnp sweep holds {vbe.shape[2]} currents, not {len(PNP_CURRENTS)}")
    resistances = {}
    for kind, count in RESISTOR_SPREAD_UNITS.items():
        # a volt across each unit, so R = 1 / I; every current of the pnp sweep gives the same
        resistances[kind] = numpy.array([1.0 / numpy.abs(vector(f"i(v{kind}{unit})")[:, 0]) for unit in range(count)])
    return vbe, resistances


def table_text(values):
    return ", ".join(f"{t:g}, {value:.9g}" for t, value in zip(TEMPERATURES, values))


def amplifier_deck(supply, phase, points):
    """The amplifier with its mirror and start-up in one static phase, the mirror's drains held where the core puts them.

    In place of the core, V(INP) - V(INN) follows P2's current error through 100 MOhm, so the loop
    balances with P2 at the core's current to within a picoampere per 100 uV of offset. GATE rises
    with V(INP) - V(INN) in phase 1 and falls in phase 2, so the servo's sign follows the phase. The
    core's node voltages and current follow temperature through pwl(temper).
    """
    sign = 1 if phase == 0 else -1
    lines = [f"vdd VDD 0 {supply}",
             "xmirror VDD 0 GATE EA EB OTOP IBIAS SENSE bgr_mirror",
             "xamp VDD 0 INP INN GATE IBIAS PO1 PO1B PO2 PO2B bgr_amp",
             "xstart VDD 0 GATE SENSE IBIAS bgr_startup",
             f"bea ea_drive 0 V = pwl(temper, {table_text(points['ea'])})",
             f"beb eb_drive 0 V = pwl(temper, {table_text(points['eb'])})",
             f"botop otop_drive 0 V = pwl(temper, {table_text(points['otop'])})",
             "vea_sense EA ea_drive dc 0", "veb_sense EB eb_drive dc 0", "votop_sense OTOP otop_drive dc 0",
             f"bservo difference 0 V = {sign * SERVO_OHMS:g} * (i(veb_sense) - pwl(temper, {table_text(points['i2'])}))",
             "einp INP EA difference 0 0.5",
             "einn INN EA difference 0 -0.5"]
    lines += [f"v{name} {name} 0 dc {level * supply}" for name, level in PHASE_LEVELS[phase].items()]
    name = f"amplifier_{trim.label(supply)}_phase{phase}"
    return name, lines + [".control",
                          f"dc temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}",
                          "set filetype=ascii",
                          f"write {name}.raw v(difference) i(vea_sense) i(veb_sense) i(votop_sense)",
                          ".endc"]


def balance(solution, target, phase):
    """V(INP) - V(INN) at balance, and P1's and P3's currents over P2's, at each temperature."""
    names = ("v(difference)", "i(vea_sense)", "i(veb_sense)", "i(votop_sense)")
    missing = [name for name in names if name not in solution]
    if missing:
        raise measure.MeasurementError(f"the amplifier run in phase {phase + 1} wrote no {', '.join(missing)}")
    difference, p1, p2, p3 = (numpy.asarray(solution[name]) for name in names)
    if len(p2) != len(TEMPERATURES):
        raise measure.MeasurementError(f"the amplifier run in phase {phase + 1} holds {len(p2)} points, "
                                       f"not {len(TEMPERATURES)} temperatures")
    # P2 off its target by more than a nanoampere means the loop did not close
    if numpy.any(numpy.abs(p2 - target) > 1e-9):
        raise measure.MeasurementError(f"P2 missed the core's current in phase {phase + 1}: {p2} against {target}")
    return difference, p1 / p2, p3 / p2


def amplifier_parameters(points):
    """Mirror ratios and the amplifier's held offset at each supply, from both static phases.

    Phase 1 puts EB on INP and phase 2 puts EA there, so V(EB) - V(EA) is the balance in phase 1 and
    minus the balance in phase 2; the mean of the phases is what the static-phase mean of Vref sees.
    """
    _, _, folder = ngspice.environment()
    offsets, p1_ratios, p3_ratios = [], [], []
    for supply in SUPPLIES:
        found = []
        for phase in PHASE_LEVELS:
            name, deck = amplifier_deck(supply, phase, points)
            measure.check_converged(ngspice.run(name, deck, top=""))
            found.append(balance(measure.read_solution(folder / f"{name}.raw"), points["i2"], phase))
        offsets.append((found[0][0] - found[1][0]) / 2)
        p1_ratios.append((found[0][1] + found[1][1]) / 2)
        p3_ratios.append((found[0][2] + found[1][2]) / 2)
    return numpy.array(offsets), numpy.array(p1_ratios), numpy.array(p3_ratios)


def correction_deck(supply, points):
    """The correction block, switched on, with EA and EB held where the core puts them.

    The mirror and amplifier close the loop on P2 as in the amplifier run, so GATE feeds the block's
    follower and replica as in the whole circuit. The block hangs on sources of its own at EA's and EB's
    voltages, so its currents do not enter the servo.
    """
    _, lines = amplifier_deck(supply, 0, points)
    lines = [line for line in lines if line != ".control"]
    body = lines[:lines.index(next(line for line in lines if line.startswith("dc temp")))]
    body += ["xcurve VDD 0 GATE CA CB CURVE_EN bgr_curve", "vca CA ea_drive dc 0", "vcb CB eb_drive dc 0",
             f"vcurve_en CURVE_EN 0 dc {supply}"]
    return body + [".control", f"dc temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}",
                   "set filetype=ascii", "write correction.raw v(xcurve.sink) v(xcurve.join) i(vca) i(vcb)", ".endc"]


def correction_tables(points, supply):
    """The voltages at R0's sensed end and at Rc's join over temperature, from the correction block's run."""
    _, _, folder = ngspice.environment()
    measure.check_converged(ngspice.run("correction", correction_deck(supply, points), top=""))
    return correction_read(measure.read_solution(folder / "correction.raw"))


def correction_read(solution):
    """The sink and join voltages of the correction run, one at each temperature; a missing one fails."""
    found = {}
    for key, name in (("sink_voltage", "v(xcurve.sink)"), ("join_voltage", "v(xcurve.join)")):
        if name not in solution or len(solution[name]) != len(TEMPERATURES):
            raise measure.MeasurementError(f"the correction run wrote no {name} at {len(TEMPERATURES)} temperatures")
        found[key] = numpy.asarray(solution[name], float)
    return found


def chopped_deck(supply, points):
    """The amplifier with its mirror and start-up chopping at 27 C, the input chopper and core in a servo.

    The servo stands for the core's R1: V(EB) - V(EA) follows P2's current error through 20 kOhm, and
    reaches the amplifier's input with the sign of the phase, as the input chopper swaps it. 1 ns of
    non-overlap separates the phases.
    """
    def at_trim(name):
        return float(numpy.interp(TRIM_TEMPERATURE, TEMPERATURES, points[name]))

    high = f"{supply:g}"
    lines = [f"vdd VDD 0 {supply}",
             "xmirror VDD 0 GATE EA EB OTOP IBIAS SENSE bgr_mirror",
             "xamp VDD 0 INP INN GATE IBIAS PO1 PO1B PO2 PO2B bgr_amp",
             "xstart VDD 0 GATE SENSE IBIAS bgr_startup",
             f"vea EA 0 dc {at_trim('ea'):.9g}",
             f"veb_sense EB eb_drive dc 0", f"veb eb_drive 0 dc {at_trim('eb'):.9g}",
             f"votop OTOP 0 dc {at_trim('otop'):.9g}",
             f"bcore core 0 V = {CHOP_SERVO_OHMS:g} * (i(veb_sense) - {at_trim('i2'):.9g})",
             f"binp INP EA V = 0.5 * v(core) * (v(po1) - v(po2)) / {high}",
             f"binn INN EA V = -0.5 * v(core) * (v(po1) - v(po2)) / {high}",
             f"vpo1 PO1 0 pulse({high} 0 997n 1n 1n 1001n 2u)",
             f"vpo1b PO1B 0 pulse(0 {high} 997n 1n 1n 1001n 2u)",
             f"vpo2 PO2 0 pulse(0 {high} 999n 1n 1n 997n 2u)",
             f"vpo2b PO2B 0 pulse({high} 0 999n 1n 1n 997n 2u)",
             ".option reltol=1e-5",
             ".control", f"option temp={TRIM_TEMPERATURE:g}",
             f"tran 1n {CHOP_RUN * 1e6:g}u 0 5n",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata chopped_wave.txt v(core)", ".endc"]
    return lines


def chopped_offset(points, supply):
    """V(EB) - V(EA) that the chopping amplifier holds, averaged over whole periods after the loop settled."""
    _, _, folder = ngspice.environment()
    measure.check_converged(ngspice.run("chopped", chopped_deck(supply, points), top=""))
    wave = measure.read_table(folder / "chopped_wave.txt", ["v(core)"])
    means = measure.period_means(wave["time"], wave["v(core)"], CHOP_PERIODS)
    if numpy.ptp(means) > CHOP_AGREEMENT:
        raise measure.MeasurementError(f"the chopped offset had not settled: period means {means}")
    return float(numpy.mean(means))


def core_points(parameters, supply, corrected=False):
    """The core's currents and node voltages at each temperature, from the model."""
    found = [model.operating_point(parameters, temperature, supply, CODE, corrected=corrected)
             for temperature in TEMPERATURES]
    return {name: numpy.array([point[name] for point in found]) for name in found[0]}


def transistor_curve(supply, curve=0):
    """Vref of the whole circuit at the centre code over temperature, the mean of both static phases."""
    _, _, folder = ngspice.environment()
    printed, faults, places = trim.solve_taps(curve)
    kelvin = trim.TRIM_TEMPERATURE + 273.15
    if not measure.started(trim.tap_points(printed), kelvin):
        raise measure.MeasurementError("the reference did not start at 27 C")
    if faults:
        raise measure.MeasurementError(f"false operating point at 27 C: {'; '.join(faults)}")

    grid = trim.temperatures(supply)
    if not numpy.allclose(grid, TEMPERATURES):
        raise measure.MeasurementError(f"the transistors' grid {grid} is not the model's")
    swept = [{}, {}]
    for phase in (0, 1):
        raw, point = places[phase]
        lines, names = trim.hot_deck(CODE, phase, supply, measure.read_solution(folder / raw), point, curve)
        swept[phase].update(trim.solved_values(f"{trim.prefix(curve)}hot_phase{phase}", lines, names))
        for index in range(trim.middle(supply) - 1, -1, -1):
            start = measure.read_solution(folder / trim.point_file(supply, index + 1, phase, curve))
            lines, names = trim.walk_deck(CODE, phase, supply, start, index, curve=curve)
            swept[phase].update(trim.solved_values(f"{trim.prefix(curve)}walk_{index}_phase{phase}", lines, names))
    faults = trim.mend(CODE, swept, folder, [supply], curve)
    if faults:
        raise measure.MeasurementError(f"false operating point in the sweep: {'; '.join(faults)}")
    volts = [[swept[phase][trim.point_name("vref", supply, index)] for index in range(len(grid))] for phase in (0, 1)]
    return numpy.mean(volts, axis=0)


def characterised(corner):
    """The model's parameters from the block runs at this corner, and the units' spread."""
    log = ngspice.run("units", units_deck(), top="")
    measure.check_converged(log)
    _, _, folder = ngspice.environment()
    vbe, resistances = read_units(measure.read_solution(folder / "units.raw"))

    flat = numpy.ones((len(SUPPLIES), len(TEMPERATURES)))
    parameters = model.Parameters(
        temperature=TEMPERATURES, pnp_current=PNP_CURRENTS, pnp_vbe=vbe[0],
        unit_resistance=resistances["unit"][0], shunt_resistance=resistances["shunt"][0],
        step_resistance=resistances["step"][0], supply=numpy.array(SUPPLIES),
        p1_ratio=flat * DRAWN_P1_RATIO, p3_ratio=flat * DRAWN_P3_RATIO, amplifier_offset=0 * flat, corner=corner)

    # The mirror's drains sit where the model with ideal ratios puts them; P1 to P3 are
    # self-cascodes, so a few mV there moves their ratio by far less than the model's error.
    points = core_points(parameters, SUPPLIES[1])
    offsets, p1_ratios, p3_ratios = amplifier_parameters(points)
    chopped = chopped_offset(points, SUPPLIES[1])
    parameters = model.Parameters(**{**parameters.__dict__, "_vbe": None, "p1_ratio": p1_ratios,
                                     "p3_ratio": p3_ratios, "amplifier_offset": offsets, "chopped_offset": chopped})

    # The correction's run holds P2 at the core's current without the correction, which its own current
    # moves by a few tenths of a percent; a second run from the corrected point takes that back.
    tables = {"r0_resistance": resistances["r0"][0], "rc_resistance": resistances["rc"][0]}
    found = correction_tables(points, SUPPLIES[1])
    for _ in range(2):
        parameters = model.Parameters(**{**parameters.__dict__, "_vbe": None, **tables, **found})
        corrected = core_points(parameters, SUPPLIES[1], corrected=True)
        found = correction_tables(corrected, SUPPLIES[1])
    parameters = model.Parameters(**{**parameters.__dict__, "_vbe": None, **tables, **found})
    return parameters, vbe, resistances


def unit_spread(vbe, resistances):
    """Every drawn unit's table, for the spread of a mismatch run."""
    found = {"temperature": TEMPERATURES.tolist(), "pnp_current": PNP_CURRENTS.tolist(), "pnp_vbe": vbe.tolist()}
    found.update({f"{kind}_resistance": values.tolist() for kind, values in resistances.items()})
    return found


def measured():
    _, _, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD is not set to a number: run this bench through signoff") from None

    parameters, vbe, resistances = characterised(corner)
    (folder / "parameters.json").write_text(parameters.to_json())
    (folder / "units.json").write_text(json.dumps(unit_spread(vbe, resistances)))

    predicted = model.curve(parameters, CODE, supply, TEMPERATURES)
    transistors = transistor_curve(supply)
    error = predicted - transistors
    numpy.savetxt(folder / "agreement.csv", numpy.column_stack([TEMPERATURES, transistors, predicted]),
                  delimiter=",", header="temperature_c,transistors_v,model_v", comments="")
    worst = int(numpy.argmax(numpy.abs(error)))

    predicted_on = model.curve(parameters, CODE, supply, TEMPERATURES, corrected=True)
    transistors_on = transistor_curve(supply, curve=1)
    error_on = predicted_on - transistors_on
    numpy.savetxt(folder / "curve_agreement.csv", numpy.column_stack([TEMPERATURES, transistors_on, predicted_on]),
                  delimiter=",", header="temperature_c,transistors_v,model_v", comments="")
    return {
        "curve_vref_err_mv": numpy.abs(error_on).max() * 1e3,
        "curve_model_box_ppm": model.box_ppm(TEMPERATURES, predicted_on),
        "curve_transistor_box_ppm": model.box_ppm(TEMPERATURES, transistors_on),
        "vref_err_mv": abs(error[worst]) * 1e3,
        "worst_temperature_c": TEMPERATURES[worst],
        "model_box_ppm": model.box_ppm(TEMPERATURES, predicted),
        "transistor_box_ppm": model.box_ppm(TEMPERATURES, transistors),
        "supply_gain_mv_per_v": model.supply_gain(parameters) * 1e3,
        "offset_27c_uv": parameters.at("amplifier_offset", 27.0, supply) * 1e6,
        "chopped_offset_uv": parameters.chopped_offset * 1e6,
        "p3_ratio_27c": parameters.at("p3_ratio", 27.0, supply),
    }


def main():
    return measure.report("model", measured)


if __name__ == "__main__":
    sys.exit(main())
