"""noise bench: .noise in static phase 1 from 0.1 to 10 Hz; prints uvrms, the noise with the input pair's flicker taken out."""

import math
import re
import sys

from bgr import measure, ngspice, phases, psrr

TOTAL = "v(onoise_total)"
PAIR_FLICKER = re.compile(r"v\(onoise_total\.m\.xtop\.xamp\.xpair\w*\.\w+\.1overf\)")


def integrated_file(raw):
    return raw.replace(".raw", "_noise.raw")


def deck(supply):
    def body(phase, raw, start):
        lines = psrr.tied_inputs(supply)
        lines += start if start is not None else [".nodeset v(vref)=1.2 v(xtop.vtap)=1.2"]
        # ngspice's default tolerance: at reltol 1e-5 the noise analysis's own operating point lost gmin
        # stepping at tt and fell back to a transient op. One summary point gives every device's integrated
        # contribution, which the post sorts.
        lines += [f".param supply={supply} phase_select={phase}", ".control",
                  *phases.point_lines(phase, raw),
                  "noise v(vref) vdd dec 10 0.1 10 1", "setplot noise2", f"write {integrated_file(raw)}", ".endc"]
        return lines
    return body


def figures(integrated, started):
    total = integrated.get(TOTAL)
    if total is None:
        raise measure.MeasurementError(f"the integrated noise has no {TOTAL}")
    pair = [value for name, value in integrated.items() if PAIR_FLICKER.fullmatch(name)]
    if not pair:
        raise measure.MeasurementError("no flicker contribution of the input pair (xtop.xamp.xpair*) was found")
    flicker = math.sqrt(sum(value ** 2 for value in pair))
    if flicker > total:
        raise measure.MeasurementError(f"the pair's flicker ({flicker:g} V) exceeds the total ({total:g} V)")
    if not started:
        # A reference that never started is quiet, so it gets no noise figure to pass with.
        return {"uvrms": 1e6, "total_uvrms": total * 1e6, "pair_flicker_uvrms": flicker * 1e6}
    return {"uvrms": math.sqrt(total ** 2 - flicker ** 2) * 1e6, "total_uvrms": total * 1e6,
            "pair_flicker_uvrms": flicker * 1e6}


def measured():
    _, _, folder = ngspice.environment()
    supply, kelvin = phases.corner()
    solution = phases.solve("noise", deck(supply), [], kelvin, wanted=(0,))
    started = phases.judged(solution, kelvin, "noise")
    integrated = measure.read_raw(folder / integrated_file(solution.points[0].raw))
    return figures(integrated, started)


def main():
    return measure.report("noise", measured)


if __name__ == "__main__":
    sys.exit(main())
