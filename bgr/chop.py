"""Post-processing of the chop bench: prints vref_v, dc_gap_mv, ripple_mvpp, offset_uv and idd_ua."""

import os
import sys
from pathlib import Path

import numpy

from bgr import measure

STATIC = ["vtap", "vref", "difference", "r1"]
GAIN = ["balanced_tap", "balanced_drop", "direct_tap"]
PHASES = ["pi1", "pi1b", "pi2", "pi2b", "po1", "po1b", "po2", "po2b"]
SETTLED_VOLTS = 20e-6
PERIODS = 5


def tap_gain(printed):
    """Small-signal gain from EB - EA to VTAP, the mean of the two static phases.

    A current into EAS changes EB - EA by its drop across the balancing resistor and also feeds Q1; the same
    current into EA does only the latter, so the difference of the two tap responses over the drop is the gain.
    """
    gains = []
    for phase in (0, 1):
        drop = printed[f"balanced_drop_phase{phase}"]
        if drop == 0:
            raise measure.MeasurementError(f"no drop across the balancing resistor in phase {phase}")
        gains.append((printed[f"balanced_tap_phase{phase}"] - printed[f"direct_tap_phase{phase}"]) / drop)
    return float(numpy.mean(gains))


def bypass_release(time, bypass, supply):
    """Time at which BYPASS_N rose, once, opening the filter."""
    rises = measure.edges(time, bypass, supply / 2)
    if len(rises) != 1 or bypass[-1] < supply / 2:
        raise measure.MeasurementError(f"the bypass opened {len(rises)} times and ends {'open' if bypass[-1] >= supply / 2 else 'closed'}")
    return float(rises[0])


def figures(printed, wave, kelvin, supply):
    """The bench's figures from its printed static points and its recorded chopped waveform."""
    static = {name: (printed[f"{name}_phase0"] + printed[f"{name}_phase1"]) / 2 for name in STATIC}
    time = wave["time"]
    measure.check_chopping(time, wave["v(xtop.pi1)"], supply)
    timing = measure.phase_timing(time, {name: wave[f"v(xtop.{name})"] for name in PHASES}, supply)
    release = bypass_release(time, wave["v(xtop.bypass_n)"], supply)
    start = time[-1] - PERIODS * measure.CHOP_PERIOD
    if start < release + measure.CHOP_PERIOD / 2:
        raise measure.MeasurementError(f"the figures' window starts at {start * 1e6:.2f} us, before the bypass opened at {release * 1e6:.2f} us")
    tap_means = measure.period_means(time, wave["v(xtop.vtap)"], PERIODS)
    spread = tap_means.max() - tap_means.min()
    if spread > SETTLED_VOLTS:
        raise measure.MeasurementError(f"not settled: the last {PERIODS} chop averages of VTAP spread {spread * 1e6:.1f} uV")
    reference = measure.period_means(time, wave["v(vref)"], 1)[0]
    current = -numpy.mean(measure.period_means(time, wave["i(vdd)"], PERIODS)) * 1e6
    timing_figures = {"dead_time_ns": timing["dead_time"] * 1e9, "lag_ns": timing["lag_max"] * 1e9,
                      "lag_min_ns": timing["lag_min"] * 1e9, "skew_ps": timing["skew"] * 1e12,
                      "bypass_us": release * 1e6}
    if not measure.operating(reference, static["r1"], kelvin):
        # A reference that never started is flat and quiet, so every figure but its value is made to fail.
        return {"vref_v": reference, "dc_gap_mv": 1e3, "ripple_mvpp": 1e3, "offset_uv": 1e6, "idd_ua": current,
                **timing_figures}
    gain = tap_gain(printed)
    return {
        "vref_v": reference,
        "dc_gap_mv": abs(reference - static["vref"]) * 1e3,
        "ripple_mvpp": measure.peak_to_peak(time, wave["v(vref)"], start, time[-1]) * 1e3,
        "offset_uv": measure.residual_offset(static["difference"], tap_means[-1], static["vtap"], gain) * 1e6,
        "idd_ua": current,
        "tap_gain": gain,
        **timing_figures,
    }


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = [f"{name}_phase{phase}" for phase in (0, 1) for name in STATIC + GAIN]
    measure.check_converged(folder / "run.log")
    printed = measure.read_printed(folder / "run.log", names)
    columns = ["v(vref)", "v(xtop.vtap)", "i(vdd)", "v(xtop.bypass_n)"] + [f"v(xtop.{name})" for name in PHASES]
    wave = measure.read_table(folder / "chop_wave.txt", columns)
    return figures(printed, wave, float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VDD"]))


def main():
    return measure.report("chop", measured)


if __name__ == "__main__":
    sys.exit(main())
