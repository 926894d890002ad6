"""Trim bench: finds the code at 27 C and 1.8 V, then sweeps -40 to 125 C at 1.62, 1.8 and 1.98 V.

Prints box_ppm, err_pct, untrimmed_pct and code with the curvature correction off, the same figures with it on
under curve_ names, and err_pct at the production procedure's code. Every figure is the mean of the two static
chopper phases.
"""

import argparse
import sys

import numpy

from bgr import measure, ngspice, phases, production_trim

NOMINAL = 1.200
# The typical curve peaks near 35 C, 2.7 mV above the middle of its box, so we trim that far above 1.200 V to
# centre the box on 1.200 V. Taken from the trim bench at tt on the schematic (centre_offset_mv).
TARGET_OFFSET = 2.7e-3
TARGET = NOMINAL + TARGET_OFFSET
# With the curvature correction on, the curve is nearly flat and 27 C sits 0.56 mV above the middle of its box
# (the trim bench at tt, extracted core, centre_offset_mv with the correction on).
CURVE_TARGET = NOMINAL + 0.56e-3
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
CODES = 32
# The box is taken at 1.8 V on a 15 C grid; the supply corners, which only add their offset, on a 33 C grid.
TEMPERATURE_STEPS = {1.62: 33, 1.8: 15, 1.98: 33}
# Any other supply, as the model bench runs at its corner's, takes the fine grid
FINE_STEP = 15
CENTRE = 16
# what each grid point of the sweeps prints, as measure's point checks name them
POINT_KINDS = ("vref", "r1", "bypass", "idd")
# At the default reltol a point carried from its neighbour stopped up to 60 uV from the converged Vref;
# at 1e-5 it stays within 2 uV.
TOLERANCE = ".option reltol=1e-5"
def temperatures(supply):
    return numpy.arange(-40.0, 125.0 + 1e-6, TEMPERATURE_STEPS.get(supply, FINE_STEP))


def label(supply):
    return f"{supply:g}".replace(".", "p")


def point_name(kind, supply, index):
    return f"{kind}_{label(supply)}_{index}"


def prefix(curve):
    """Decks and rawfiles of the curvature-corrected mode carry their own names."""
    return "curve_" if curve else ""


def point_file(supply, index, phase, curve=0):
    """The rawfile that holds one solved point, for the nodesets of the next deck."""
    return f"{prefix(curve)}point_{label(supply)}_{index}_phase{phase}.raw"


def start_file(supply, phase, curve=0):
    """The rawfile that holds the 27 C point that a supply's sweeps start from."""
    return f"{prefix(curve)}start_{label(supply)}_phase{phase}.raw"


def middle(supply):
    """The grid point nearest 27 C, where each supply's sweeps start."""
    return int(numpy.argmin(numpy.abs(temperatures(supply) - TRIM_TEMPERATURE)))


def choose(taps, target=TARGET):
    """The code whose tap, the mean of both phases at 27 C and 1.8 V, lies nearest the target."""
    taps = numpy.asarray(taps, float)
    if taps.shape != (CODES,) or not numpy.all(numpy.diff(taps) > 0):
        raise measure.MeasurementError(f"the {CODES} tap voltages are not rising with the code: {taps}")
    return int(numpy.argmin(numpy.abs(taps - target)))


def tap_node(code):
    """The string's taps: OBOT is tap 0 and OTOP tap 31, the others are inside the trim block."""
    return {0: "xtop.obot", CODES - 1: "xtop.otop"}.get(code, f"xtop.xtrim.tap{code}")


def tap_deck(first=0, curve=0):
    """Every tap at 27 C and 1.8 V in both static phases, the second phase solved from the first one's point."""
    lines = ngspice.inputs(code=CENTRE, curve=str(curve))
    # Both phases in one sweep of PHASE, so the second point starts from the first one's solution: a fresh
    # operating point can throw res_xhigh_po's body out of range.
    levels = [TRIM_SUPPLY * first, TRIM_SUPPLY * (1 - first)]
    lines += [TOLERANCE, f".param supply={TRIM_SUPPLY} phase_select={first}", ".control",
              f"option temp={TRIM_TEMPERATURE:g}", f"dc vphase {levels[0]:g} {levels[1]:g} {levels[1] - levels[0]:g}"]
    for phase in (0, 1):
        position = phase if first == 0 else 1 - phase
        lines += [f"let tap{code}_phase{phase} = v({tap_node(code)})[{position}]" for code in range(CODES)]
        lines += [f"let r1_phase{phase} = v(xtop.eb)[{position}] - v(xtop.xcore.e2)[{position}]",
                  f"let bypass_phase{phase} = v(xtop.vtap)[{position}] - v(vref)[{position}]",
                  f"let idd_phase{phase} = -i(vdd)[{position}]"]
        lines += [f"print {' '.join(f'tap{code}_phase{phase}' for code in range(CODES))} r1_phase{phase} "
                  f"bypass_phase{phase} idd_phase{phase}"]
    lines += ["set filetype=ascii", f"write {tap_file(first, curve)}"]
    return lines + [".endc"]


def tap_file(first, curve=0):
    return prefix(curve) + ("taps.raw" if first == 0 else "taps_from_phase1.raw")


TAP_NAMES = [f"tap{code}_phase{phase}" for phase in (0, 1) for code in range(CODES)] + \
    [f"{name}_phase{phase}" for phase in (0, 1) for name in ("r1", "bypass", "idd")]


def tap_points(printed):
    """Each phase's point at the centre code, as the checks of bgr.measure take it."""
    return [{"vref": printed[f"tap{CENTRE}_phase{phase}"], "r1": printed[f"r1_phase{phase}"],
             "bypass": printed[f"bypass_phase{phase}"], "idd": printed[f"idd_phase{phase}"]} for phase in (0, 1)]


def solve_taps(curve=0):
    """The taps in both phases, from phase 1 first, and again from phase 2 first when a point is false.

    Returns the printed values, the faults that remain, and where each phase's solution lies
    ({phase: (rawfile, point)}) for the nodesets of the sweeps.
    """
    kelvin = TRIM_TEMPERATURE + 273.15
    found = None
    for first in (0, 1):
        log = ngspice.run(prefix(curve) + ("taps" if first == 0 else "taps_from_phase1"), tap_deck(first, curve))
        printed = measure.read_printed(log, TAP_NAMES)
        faults = measure.pair_faults(tap_points(printed), kelvin)
        if phases.TRANSIENT_OP.search(log.read_text(errors="replace")):
            faults.append("an operating point fell back to a transient op")
        places = {phase: (tap_file(first, curve), phase if first == 0 else 1 - phase) for phase in (0, 1)}
        if found is None or not faults:
            found = (printed, faults, places)
        if not faults:
            break
    return found


def inputs_at(code, phase, supply):
    lines = [f"alter vdd dc={supply}", f"alter vphase dc={phase * supply}"]
    return lines + [f"alter vtrim{bit} dc={supply * ((code >> bit) & 1)}" for bit in range(5)]


def measures(supply, index, position=None):
    """let lines for Vref, the drop on R1, the voltage across the closed bypass and the supply current at one
    grid point, and their names."""
    at = "" if position is None else f"[{position}]"
    names = [point_name(kind, supply, index) for kind in POINT_KINDS]
    return [f"let {names[0]} = v(vref){at}", f"let {names[1]} = v(xtop.eb){at} - v(xtop.xcore.e2){at}",
            f"let {names[2]} = v(xtop.vtap){at} - v(vref){at}", f"let {names[3]} = -i(vdd){at}"], names


def deck_start(code, phase, supply, start, point, skip=None, curve=0):
    lines = ngspice.inputs(code=code, nodeset=False, curve=str(curve)) + phases.nodesets(start, point, skip)
    return lines + [TOLERANCE, f".param supply={supply} phase_select={phase}", ".control"]


def hot_deck(code, phase, supply, start, point, curve=0):
    """The grid points from the middle one up to 125 C, carried up from a 27 C working point.

    ngspice carries each point of a dc temp sweep from the one before, which holds up to 125 C but falls
    back to gmin stepping at most points below 20 C, so the cold points are left to walk_deck. At 1.8 V
    the deck also solves the other supplies at 27 C, each halfway from 1.8 V, as their starting points.
    """
    lines = deck_start(code, phase, supply, start, point, curve=curve)
    grid, names = temperatures(supply), []
    lines.append(f"dc temp {grid[middle(supply)]:g} {grid[-1]:g} {grid[1] - grid[0]:g}")
    for position, index in enumerate(range(middle(supply), len(grid))):
        found, printed = measures(supply, index, position)
        lines += found
        names += printed
    lines += [f"print {' '.join(names)}", "set filetype=ascii", f"write {point_file(supply, middle(supply), phase, curve)}"]
    # From the 1.8 V nodesets a fresh point at 1.62 V fell back to gmin stepping, and one halfway did not
    if supply == TRIM_SUPPLY:
        lines.append(f"option temp={TRIM_TEMPERATURE:g}")
        for other in SUPPLIES:
            if other != supply:
                lines += inputs_at(code, phase, round((supply + other) / 2, 3)) + ["op", f"write {start_file(other, phase, curve)}"]
    return lines + [".endc"], names


def walk_deck(code, phase, supply, start, index, point=0, skip=None, curve=0):
    """One grid point, solved from nodesets on a point of another solution (below the middle, the point one
    step warmer)."""
    lines = deck_start(code, phase, supply, start, point, skip, curve)
    found, names = measures(supply, index)
    lines += [f"option temp={temperatures(supply)[index]:g}", "op", *found, f"print {' '.join(names)}",
              "set filetype=ascii", f"write {point_file(supply, index, phase, curve)}"]
    return lines + [".endc"], names


def curves(printed):
    """{supply: (temperatures, mean Vref, mean drop on R1)} from the values printed in each phase, [phase 0, phase 1]."""
    if len(printed) != 2:
        raise measure.MeasurementError(f"{len(printed)} sets of sweep values, where each of the two phases has one")
    found = {}
    for supply in SUPPLIES:
        grid = temperatures(supply)
        means = {}
        for kind in ("vref", "r1"):
            wanted = [point_name(kind, supply, index) for index in range(len(grid))]
            missing = [name for phase in printed for name in wanted if name not in phase]
            if missing:
                raise measure.MeasurementError(f"the sweeps printed no value for {', '.join(missing)}")
            means[kind] = numpy.array([(printed[0][name] + printed[1][name]) / 2 for name in wanted])
        found[supply] = (grid, means["vref"], means["r1"])
    return found


def failed(untrimmed, code):
    return {"box_ppm": 1e6, "err_pct": 100.0, "untrimmed_pct": (untrimmed - NOMINAL) / NOMINAL * 100, "code": code}


def steps(taps):
    """The mean step and the reach below and above the centre code, at 27 C and 1.8 V, in % of 1.200 V."""
    taps = numpy.asarray(taps, float)
    return {
        "step_mv": (taps[-1] - taps[0]) / (CODES - 1) * 1e3,
        "step_pct": (taps[-1] - taps[0]) / (CODES - 1) / NOMINAL * 100,
        "largest_step_mv": numpy.diff(taps).max() * 1e3,
        "range_down_pct": (taps[0] - taps[CENTRE]) / NOMINAL * 100,
        "range_up_pct": (taps[-1] - taps[CENTRE]) / NOMINAL * 100,
    }


def figures(taps, r1_voltage, code, swept, curve=0):
    """Figures from the 27 C taps, the chosen code and the swept curves."""
    untrimmed = taps[CENTRE]
    if not swept or not measure.operating(untrimmed, r1_voltage, TRIM_TEMPERATURE + 273.15):
        return failed(untrimmed, code)
    for grid, volts, drops in swept.values():
        started = [measure.operating(volt, drop, temperature + 273.15, low=0.9, high=1.5)
                   for temperature, volt, drop in zip(grid, volts, drops)]
        if not all(started):
            return failed(untrimmed, code)
    grid, volts, _ = swept[TRIM_SUPPLY]
    return {
        "box_ppm": measure.box_ppm(grid, volts),
        "err_pct": measure.worst_error_pct(numpy.concatenate([curve[1] for curve in swept.values()])),
        "untrimmed_pct": (untrimmed - NOMINAL) / NOMINAL * 100,
        "code": code,
        "trim_target_v": CURVE_TARGET if curve else TARGET,
        "trimmed_v": taps[code],
        **steps(taps),
        "error_125c_mv": max(abs(curve[1][-1] - NOMINAL) for curve in swept.values()) * 1e3,
        "centre_offset_mv": (volts[numpy.argmin(numpy.abs(grid - TRIM_TEMPERATURE))] - (volts.max() + volts.min()) / 2) * 1e3,
    }


def solved(name, deck):
    """Run a deck, and fail if an operating point was only reached by ngspice's transient fallback."""
    log = ngspice.run(name, deck)
    measure.check_converged(log)
    return log


def solved_values(name, deck, names):
    return measure.read_printed(solved(name, deck), names)


def grid_points(printed, supply, index):
    """Both phases' values at one grid point of a supply's sweeps, as measure's point checks take them."""
    return [{kind: printed[phase][point_name(kind, supply, index)] for kind in POINT_KINDS} for phase in (0, 1)]


def grid_faults(printed, supply, index):
    kelvin = temperatures(supply)[index] + 273.15
    points = grid_points(printed, supply, index)
    faults = [f"phase {phase + 1}: {fault}" for phase, point in enumerate(points) for fault in measure.point_faults(point, kelvin)]
    return faults or measure.pair_faults(points, kelvin)


def solution_of(folder, supply, index, phase, curve=0):
    """Where a sweep left a grid point: the rawfile and the point in it."""
    if index >= middle(supply):
        return measure.read_solution(folder / point_file(supply, middle(supply), phase, curve)), index - middle(supply)
    return measure.read_solution(folder / point_file(supply, index, phase, curve)), 0


def mend(code, printed, folder, supplies=SUPPLIES, curve=0):
    """Solve a false grid point again from the other phase's point at the same temperature; the faults that remain."""
    remaining = []
    for supply in supplies:
        kelvin = temperatures(supply) + 273.15
        for index in range(len(kelvin)):
            if not grid_faults(printed, supply, index):
                continue
            points = grid_points(printed, supply, index)
            false = [phase for phase in (0, 1) if measure.point_faults(points[phase], kelvin[index])]
            # both false: no point to start from; neither false alone but disagreeing: each from the other in turn
            for phase in [] if len(false) == 2 else false or [1, 0]:
                solution, position = solution_of(folder, supply, index, 1 - phase, curve)
                lines, names = walk_deck(code, phase, supply, solution, index, position, skip=phases.PHASE_NODES,
                                         curve=curve)
                again = solved_values(f"{prefix(curve)}again_{label(supply)}_{index}_phase{phase}", lines, names)
                trial = [dict(printed[0]), dict(printed[1])]
                trial[phase].update(again)
                if not grid_faults(trial, supply, index):
                    printed[phase].update(again)
                    break
            remaining += [f"{supply:g} V, {temperatures(supply)[index]:g} C: {fault}" for fault in grid_faults(printed, supply, index)]
    return remaining


def swept_at(code, places, curve=0, name=""):
    """Both phases swept over temperature and supply at one code, from the 27 C points of the taps."""
    _, _, folder = ngspice.environment()
    name = name or prefix(curve)
    printed = [{}, {}]
    for phase in (0, 1):
        # 1.8 V first: its deck writes the other supplies' starting points
        for supply in sorted(SUPPLIES, key=lambda supply: supply != TRIM_SUPPLY):
            if supply == TRIM_SUPPLY:
                raw, point = places[phase]
                deck = hot_deck(code, phase, supply, measure.read_solution(folder / raw), point, curve)
            else:
                deck = hot_deck(code, phase, supply, measure.read_solution(folder / start_file(supply, phase, curve)), 0,
                                curve)
            printed[phase].update(solved_values(f"{name}hot_{label(supply)}_phase{phase}", *deck))
            for index in range(middle(supply) - 1, -1, -1):
                start = measure.read_solution(folder / point_file(supply, index + 1, phase, curve))
                deck = walk_deck(code, phase, supply, start, index, curve=curve)
                printed[phase].update(solved_values(f"{name}walk_{label(supply)}_{index}_phase{phase}", *deck))
    remaining = mend(code, printed, folder, curve=curve)
    if remaining:
        raise measure.MeasurementError(f"false operating point in the sweeps: {'; '.join(remaining)}")
    return curves(printed)


def trimmed(curve=0):
    """The taps at 27 C, the drop on R1 there, the code nearest the target, the sweeps at that code and the
    27 C points that they start from; no sweeps where the reference did not start."""
    printed, faults, places = solve_taps(curve)
    taps = numpy.array([(printed[f"tap{code}_phase0"] + printed[f"tap{code}_phase1"]) / 2 for code in range(CODES)])
    r1_voltage = (printed["r1_phase0"] + printed["r1_phase1"]) / 2
    code = choose(taps, CURVE_TARGET if curve else TARGET)

    # The started state is judged on the mean of the phases, which a part's raw offset leaves apart by
    # twice the offset times the gain. Nodesets from a point that is not the working point would carry
    # it to every temperature, so a false point stops the run.
    kelvin = TRIM_TEMPERATURE + 273.15
    if not measure.started(tap_points(printed), kelvin):
        return taps, r1_voltage, code, {}, places
    if faults:
        raise measure.MeasurementError(f"false operating point at 27 C: {'; '.join(faults)}")
    return taps, r1_voltage, code, swept_at(code, places, curve), places


def measured():
    _, _, folder = ngspice.environment()
    taps, r1_voltage, code, swept, places = trimmed()
    found = figures(taps, r1_voltage, code, swept)
    if swept:
        write_curves(folder, taps, swept)

    # The production procedure reads the same taps; where it picks another code, that code is swept too.
    production = production_trim.procedure(production_trim.load_plan(), lambda tap: float(taps[tap]))
    found["production_code"] = production["code"]
    found["production_checked"] = int(production["checked"])
    if not swept:
        found["production_err_pct"] = found["err_pct"]
    elif production["code"] == code:
        found["production_err_pct"] = found["err_pct"]
    else:
        at_production = swept_at(production["code"], places, name="production_")
        found["production_err_pct"] = figures(taps, r1_voltage, production["code"], at_production)["err_pct"]

    taps, r1_voltage, code, swept, places = trimmed(curve=1)
    if swept:
        write_curves(folder, taps, swept, "curve_")
    on = figures(taps, r1_voltage, code, swept, curve=1)
    found.update({f"curve_{name}": on[name] for name in ("box_ppm", "err_pct", "untrimmed_pct", "code")})
    if "centre_offset_mv" in on:
        found["curve_centre_offset_mv"] = on["centre_offset_mv"]
    production = production_trim.procedure(production_trim.load_plan(corrected=True), lambda tap: float(taps[tap]))
    found["curve_production_code"] = production["code"]
    if not swept or production["code"] == code:
        found["curve_production_err_pct"] = on["err_pct"]
    else:
        at_production = swept_at(production["code"], places, curve=1, name="curve_production_")
        found["curve_production_err_pct"] = figures(taps, r1_voltage, production["code"], at_production, curve=1)["err_pct"]
    return found


def write_curves(folder, taps, swept, name=""):
    """The taps at 27 C and the trimmed curves, as CSV for the datasheet's plots."""
    numpy.savetxt(folder / f"{name}taps.csv", numpy.column_stack([numpy.arange(CODES), taps]), delimiter=",",
                  header="code,vref_v", comments="")
    rows = [(supply, temperature, volt) for supply, (grid, volts, _) in swept.items()
            for temperature, volt in zip(grid, volts)]
    numpy.savetxt(folder / f"{name}curves.csv", numpy.array(rows), delimiter=",", header="supply_v,temperature_c,vref_v",
                  comments="")


def main():
    parser = argparse.ArgumentParser(description="Trim search over temperature and supply, run by signoff.")
    parser.add_argument("--schematic", nargs="*", default=[], metavar="BLOCK",
                        help="blocks that the deck includes as schematic, where the configuration lists one drawn block")
    ngspice.schematic_blocks[:] = parser.parse_args().schematic
    return measure.report("trim", measured)


if __name__ == "__main__":
    sys.exit(main())
