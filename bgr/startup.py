"""Post-processing of the startup bench: prints settle_us."""

import os
import sys
from pathlib import Path

import numpy

from bgr import measure

TOLERANCE = 1e-3
FINAL_AGREEMENT = 2e-4
PERIODS = 5


def figures(wave, kelvin, supply):
    time, reference = wave["time"], wave["v(vref)"]
    # PI1 rises with the supply and holds in reset, so the count is checked from its first fall on.
    first = measure.edges(time, wave["v(xtop.pi1)"], supply / 2, rising=False)
    if len(first) == 0:
        raise measure.MeasurementError("the input phase never fell: the generator did not start")
    chopping = time >= first[0] - measure.CHOP_PERIOD / 4
    measure.check_chopping(time[chopping], wave["v(xtop.pi1)"][chopping], supply)
    means = measure.period_means(time, reference, PERIODS)
    final = means[-1]
    drop = measure.period_means(time, wave["r1"], 1)[0]
    run_length = time[-1] * 1e6
    if not measure.operating(final, drop, kelvin):
        return {"settle_us": run_length, "final_v": final}
    if means.max() - means.min() > FINAL_AGREEMENT * abs(final):
        return {"settle_us": run_length, "final_v": final}
    settled = measure.settle_time(time, reference, final, TOLERANCE)
    return {"settle_us": min(settled * 1e6, run_length), "final_v": final}


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = measure.read_table(folder / "startup_wave.txt", ["v(vref)", "r1", "v(xtop.pi1)"])
    return figures(wave, float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VDD"]))


def main():
    return measure.report("startup", measured)


if __name__ == "__main__":
    sys.exit(main())
