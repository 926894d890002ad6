"""Trim bench: finds the code at 27 C and 1.8 V, then sweeps -40 to 125 C at 1.62, 1.8 and 1.98 V.

Prints box_ppm, err_pct, untrimmed_pct and code. Every figure is the mean of the two static chopper phases.
"""

import sys

import numpy

from bgr import measure, ngspice

NOMINAL = 1.200
# The typical curve peaks near 35 C, 3.1 mV above the middle of its box, so we trim that far above 1.200 V to
# centre the box on 1.200 V. Taken from the trim bench at tt on the schematic (centre_offset_mv).
TARGET_OFFSET = 3.1e-3
TARGET = NOMINAL + TARGET_OFFSET
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
CODES = 32
# The box is taken at 1.8 V on a 15 C grid; the supply corners, which only add their offset, on a 33 C grid.
TEMPERATURE_STEPS = {1.62: 33, 1.8: 15, 1.98: 33}
CENTRE = 16


def choose(taps, target=TARGET):
    """The code whose tap, the mean of both phases at 27 C and 1.8 V, lies nearest the target."""
    taps = numpy.asarray(taps, float)
    if taps.shape != (CODES,) or not numpy.all(numpy.diff(taps) > 0):
        raise measure.MeasurementError(f"the {CODES} tap voltages are not rising with the code: {taps}")
    return int(numpy.argmin(numpy.abs(taps - target)))


def tap_node(code):
    """The string's taps: OBOT is tap 0 and OTOP tap 31, the others are inside the trim block."""
    return {0: "xtop.obot", CODES - 1: "xtop.otop"}.get(code, f"xtop.xtrim.tap{code}")


def tap_deck():
    lines = ngspice.inputs(code=CENTRE)
    # Both phases in one sweep of PHASE, so the second point starts from the first one's solution: a fresh
    # operating point can throw res_xhigh_po's body out of range.
    lines += [f".param supply={TRIM_SUPPLY} phase_select=0", ".control", f"option temp={TRIM_TEMPERATURE:g}",
              f"dc vphase 0 {TRIM_SUPPLY} {TRIM_SUPPLY}"]
    for phase in (0, 1):
        lines += [f"let tap{code}_phase{phase} = v({tap_node(code)})[{phase}]" for code in range(CODES)]
        lines += [f"let r1_phase{phase} = v(xtop.eb)[{phase}] - v(xtop.xcore.e2)[{phase}]"]
        lines += [f"print {' '.join(f'tap{code}_phase{phase}' for code in range(CODES))} r1_phase{phase}"]
    return lines + [".endc"]


def sweep_deck(code):
    lines = ngspice.inputs(code=code)
    # ngspice solves each temperature from the junctions' initial guess, and the direct Newton steps fail
    # there (res_xhigh_po's body overflows), so every point goes straight to gmin stepping.
    lines += [f".param supply={TRIM_SUPPLY} phase_select=0", ".control", "option noopiter",
              "set wr_singlescale", "set wr_vecnames", "save v(vref) v(xtop.eb) v(xtop.xcore.e2)"]
    for supply in SUPPLIES:
        for phase in (0, 1):
            name = f"sweep_{supply:g}_{phase}"
            lines += [f"alter vdd dc={supply}", f"alter vphase dc={phase * supply}"]
            for bit in range(5):
                lines.append(f"alter vtrim{bit} dc={supply * ((code >> bit) & 1)}")
            lines += [f"dc temp -40 125 {TEMPERATURE_STEPS[supply]:g}", "let r1 = v(xtop.eb) - v(xtop.xcore.e2)", f"wrdata {name}.txt v(vref) r1"]
    return lines + [".endc"]


def curves(folder):
    """{supply: (temperatures, mean Vref, mean drop on R1)} from the sweep files."""
    found = {}
    for supply in SUPPLIES:
        tables = [measure.read_table(folder / f"sweep_{supply:g}_{phase}.txt", ["v(vref)", "r1"]) for phase in (0, 1)]
        if not numpy.array_equal(tables[0]["time"], tables[1]["time"]):
            raise measure.MeasurementError("the two phases were swept over different temperatures")
        found[supply] = (tables[0]["time"], (tables[0]["v(vref)"] + tables[1]["v(vref)"]) / 2,
                         (tables[0]["r1"] + tables[1]["r1"]) / 2)
    return found


def figures(taps, r1_voltage, code, swept):
    """Figures from the 27 C taps, the chosen code and the swept curves."""
    untrimmed = taps[CENTRE]
    if not measure.operating(untrimmed, r1_voltage, TRIM_TEMPERATURE + 273.15):
        return {"box_ppm": 1e6, "err_pct": 100.0, "untrimmed_pct": (untrimmed - NOMINAL) / NOMINAL * 100, "code": code}
    for temperatures, volts, drops in swept.values():
        started = [measure.operating(volt, drop, temperature + 273.15, low=0.9, high=1.5)
                   for temperature, volt, drop in zip(temperatures, volts, drops)]
        if not all(started):
            return {"box_ppm": 1e6, "err_pct": 100.0, "untrimmed_pct": (untrimmed - NOMINAL) / NOMINAL * 100, "code": code}
    temperatures, volts, _ = swept[TRIM_SUPPLY]
    return {
        "box_ppm": measure.box_ppm(temperatures, volts),
        "err_pct": measure.worst_error_pct(numpy.concatenate([curve[1] for curve in swept.values()])),
        "untrimmed_pct": (untrimmed - NOMINAL) / NOMINAL * 100,
        "code": code,
        "trim_target_v": TARGET,
        "error_125c_mv": max(abs(curve[1][-1] - NOMINAL) for curve in swept.values()) * 1e3,
        "centre_offset_mv": (volts[numpy.argmin(numpy.abs(temperatures - TRIM_TEMPERATURE))] - (volts.max() + volts.min()) / 2) * 1e3,
    }


def measured():
    _, _, folder = ngspice.environment()
    log = ngspice.run("taps", tap_deck())
    names = [f"tap{code}_phase{phase}" for phase in (0, 1) for code in range(CODES)] + ["r1_phase0", "r1_phase1"]
    printed = measure.read_printed(log, names)
    taps = numpy.array([(printed[f"tap{code}_phase0"] + printed[f"tap{code}_phase1"]) / 2 for code in range(CODES)])
    r1_voltage = (printed["r1_phase0"] + printed["r1_phase1"]) / 2
    code = choose(taps)
    ngspice.run("sweep", sweep_deck(code))
    return figures(taps, r1_voltage, code, curves(folder))


def main():
    return measure.report("trim", measured)


if __name__ == "__main__":
    sys.exit(main())
