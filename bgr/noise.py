"""Post-processing of the noise bench: prints uvrms, the noise with the input pair's flicker taken out."""

import math
import os
import re
import sys
from pathlib import Path

from bgr import measure

TOTAL = "v(onoise_total)"
PAIR_FLICKER = re.compile(r"v\(onoise_total\.m\.xtop\.xamp\.xpair\w*\.\w+\.1overf\)")


def figures(printed, integrated, kelvin):
    total = integrated.get(TOTAL)
    if total is None:
        raise measure.MeasurementError(f"the integrated noise has no {TOTAL}")
    pair = [value for name, value in integrated.items() if PAIR_FLICKER.fullmatch(name)]
    if not pair:
        raise measure.MeasurementError("no flicker contribution of the input pair (xtop.xamp.xpair*) was found")
    flicker = math.sqrt(sum(value ** 2 for value in pair))
    if flicker > total:
        raise measure.MeasurementError(f"the pair's flicker ({flicker:g} V) exceeds the total ({total:g} V)")
    if not measure.operating(printed["vref_phase0"], printed["r1_phase0"], kelvin):
        # A reference that never started is quiet, so it gets no noise figure to pass with.
        return {"uvrms": 1e6, "total_uvrms": total * 1e6, "pair_flicker_uvrms": flicker * 1e6}
    return {"uvrms": math.sqrt(total ** 2 - flicker ** 2) * 1e6, "total_uvrms": total * 1e6,
            "pair_flicker_uvrms": flicker * 1e6}


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_converged(folder / "run.log")
    printed = measure.read_printed(folder / "run.log", ["vref_phase0", "r1_phase0"])
    integrated = measure.read_raw(folder / "noise_integrated.raw")
    return figures(printed, integrated, float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main():
    return measure.report("noise", measured)


if __name__ == "__main__":
    sys.exit(main())
