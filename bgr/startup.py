"""Post-processing of the startup bench: prints settle_us and the bypass's release after RST_N."""

import os
import sys
from pathlib import Path

import numpy

from bgr import measure

TOLERANCE = 1e-3
FINAL_AGREEMENT = 2e-4
PERIODS = 5


WAVES = ["v(vref)", "r1", "v(xtop.pi1)", "v(rst_n)", "v(xtop.bypass_n)"]


def bypass_delay(time, reset, bypass, supply):
    """Time from RST_N's rise to the bypass's release, each once, at half the supply."""
    resets, releases = (measure.edges(time, wave, supply / 2) for wave in (reset, bypass))
    if len(resets) != 1 or len(releases) != 1 or releases[0] < resets[0]:
        raise measure.MeasurementError(f"RST_N rose {len(resets)} times and the bypass opened {len(releases)} times; "
                                       "each should once, RST_N first")
    return float(releases[0] - resets[0])


def figures(wave, kelvin, supply):
    time, reference = wave["time"], wave["v(vref)"]
    release = {"bypass_us": bypass_delay(time, wave["v(rst_n)"], wave["v(xtop.bypass_n)"], supply) * 1e6}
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
        return {"settle_us": run_length, "final_v": final, **release}
    if means.max() - means.min() > FINAL_AGREEMENT * abs(final):
        return {"settle_us": run_length, "final_v": final, **release}
    settled = measure.settle_time(time, reference, final, TOLERANCE)
    return {"settle_us": min(settled * 1e6, run_length), "final_v": final, **release}


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = measure.read_table(folder / "startup_wave.txt", WAVES)
    return figures(wave, float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VDD"]))


def main():
    return measure.report("startup", measured)


if __name__ == "__main__":
    sys.exit(main())
