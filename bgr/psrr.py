"""psrr bench: the gain from VDD to VREF at 1 Hz in both static phases; prints dc_db."""

import os
import sys

from bgr import measure, ngspice, phases

CODE = 16
# the trim step, near enough to move the started window with the code
STEP = 2.4e-3
GAIN = ["real_phase{phase}", "imaginary_phase{phase}"]


def tied_inputs(supply, code=CODE):
    """The supply with its AC stimulus, and the digital inputs tied through 1 kOhm, as the chip ties them."""
    lines = [f"vdd VDD 0 dc {supply} ac 1", "rclock 0 CLK 1k", "rreset 0 RST_N 1k", "rchop 0 CHOP_EN 1k",
             "vphase phase_drive 0 {supply*phase_select}", "rphase phase_drive PHASE 1k",
             "rcurve_en 0 CURVE_EN 1k"]
    lines += [f"rtrim{bit} {'VDD' if (code >> bit) & 1 else '0'} TRIM{bit} 1k" for bit in range(4, -1, -1)]
    return lines + ["xtop VDD 0 CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top", "cload VREF 0 2p"]


def deck(supply, code=CODE):
    def body(phase, raw, start):
        lines = tied_inputs(supply, code)
        # res_xhigh_po's body overflows in the first Newton steps from zero, so the filter starts at 1.2 V
        lines += start if start is not None else [".nodeset v(vref)=1.2 v(xtop.vtap)=1.2"]
        # Dynamic gmin stepping in steps of 3 rather than 10. At ss, -40 C, 1.62 V with low passives the
        # default steps lost static phase 1 and fell back to a transient op that had not settled.
        lines += [".option gminfactor=3", phases.TOLERANCE, f".param supply={supply} phase_select={phase}", ".control",
                  *phases.point_lines(phase, raw),
                  "ac lin 1 1 1",
                  f"let real_phase{phase} = real(v(vref))", f"let imaginary_phase{phase} = imag(v(vref))",
                  f"print real_phase{phase} imaginary_phase{phase}", ".endc"]
        return lines
    return body


def figures(solution, kelvin, code=CODE):
    if not phases.judged(solution, kelvin, "psrr", shift=(code - CODE) * STEP):
        # A reference that never started ignores its supply, so it gets no rejection figure.
        return {"dc_db": 0.0}
    printed = solution.printed()
    gains = [complex(printed[f"real_phase{phase}"], printed[f"imaginary_phase{phase}"]) for phase in (0, 1)]
    found = {"dc_db": measure.rejection_db(gains)}
    for phase in (0, 1):
        found[f"vref_phase{phase}"] = printed[f"vref_phase{phase}"]
        found[f"r1_phase{phase}"] = printed[f"r1_phase{phase}"]
        found[f"solved_again_phase{phase}"] = int(solution.points[phase].start == "again")
    return found


def measured():
    ngspice.environment()
    supply, kelvin = phases.corner()
    # the sign-off row is at the centre code; the crossings also run codes 0 and 31 (--at code=...)
    try:
        code = int(float(os.environ.get("SIGNOFF_CODE", CODE)))
    except ValueError:
        raise measure.MeasurementError(f"SIGNOFF_CODE is not a trim code: {os.environ['SIGNOFF_CODE']}") from None
    if not 0 <= code < 32:
        raise measure.MeasurementError(f"trim code {code} is outside 0 to 31")
    return {**figures(phases.solve("psrr", deck(supply, code), GAIN, kelvin), kelvin, code), "code": code}


def main():
    return measure.report("psrr", measured)


if __name__ == "__main__":
    sys.exit(main())
