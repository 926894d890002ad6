"""Post-processing of the chop bench: prints vref_v, dc_gap_mv, ripple_mvpp, offset_uv and idd_ua."""

import os
import sys
from pathlib import Path

import numpy

from bgr import measure

STATIC = ["vtap", "vref", "difference", "r1", "output"]
SETTLED_VOLTS = 20e-6
PERIODS = 5


def figures(printed, wave, kelvin, supply):
    """The bench's figures from its printed static points and its recorded chopped waveform."""
    static = {name: (printed[f"{name}_phase0"] + printed[f"{name}_phase1"]) / 2 for name in STATIC}
    time = wave["time"]
    measure.check_chopping(time, wave["v(xtop.pi1)"], supply)
    tap_means = measure.period_means(time, wave["v(xtop.vtap)"], PERIODS)
    spread = tap_means.max() - tap_means.min()
    if spread > SETTLED_VOLTS:
        raise measure.MeasurementError(f"not settled: the last {PERIODS} chop averages of VTAP spread {spread * 1e6:.1f} uV")
    reference = measure.period_means(time, wave["v(vref)"], 1)[0]
    started = measure.operating(reference, static["r1"], kelvin)
    if not started:
        # A reference that never started is flat and quiet, so every figure but its value is made to fail.
        return {"vref_v": reference, "dc_gap_mv": 1e3, "ripple_mvpp": 1e3, "offset_uv": 1e6,
                "idd_ua": -measure.period_means(time, wave["i(vdd)"], 1)[0] * 1e6}
    gain = static["output"] / static["r1"]
    offset = measure.residual_offset(static["difference"], tap_means[-1], static["vtap"], gain)
    window = (time[-1] - PERIODS * measure.CHOP_PERIOD, time[-1])
    return {
        "vref_v": reference,
        "dc_gap_mv": abs(reference - static["vref"]) * 1e3,
        "ripple_mvpp": measure.peak_to_peak(time, wave["v(vref)"], *window) * 1e3,
        "offset_uv": offset * 1e6,
        "idd_ua": -numpy.mean(measure.period_means(time, wave["i(vdd)"], PERIODS)) * 1e6,
        "tap_gain": gain,
    }


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = [f"{name}_phase{phase}" for phase in (0, 1) for name in STATIC]
    printed = measure.read_printed(folder / "run.log", names)
    wave = measure.read_table(folder / "chop_wave.txt", ["v(vref)", "v(xtop.vtap)", "i(vdd)", "v(xtop.pi1)"])
    return figures(printed, wave, float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VDD"]))


def main():
    return measure.report("chop", measured)


if __name__ == "__main__":
    sys.exit(main())
