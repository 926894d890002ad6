"""Post-processing of the startup_margin case: how far the start-up's decision sits from its threshold."""

import os
import sys
from pathlib import Path

from bgr import measure

PHASES = (1, 2)
QUANTITIES = ("vref", "r1", "decide", "pull_down", "sense", "pull_up")
NAMES = ["decide_mirror"] + [f"{quantity}_phase{phase}" for phase in PHASES for quantity in QUANTITIES]


def figures(printed, kelvin):
    """The sensed current as the decision side mirrors it, over the pull-up's, in the worse phase, and the rest."""
    mirror = printed["decide_mirror"]
    if not mirror > 0:
        raise measure.MeasurementError(f"the decision side's mirror ratio is {mirror:g}")
    for phase in PHASES:
        for quantity in ("sense", "pull_up"):
            if not printed[f"{quantity}_phase{phase}"] > 0:
                raise measure.MeasurementError(f"{quantity}_phase{phase} is {printed[f'{quantity}_phase{phase}']:g} A, "
                                               "not a current into the start-up")
    ratios = [mirror * printed[f"sense_phase{phase}"] / printed[f"pull_up_phase{phase}"] for phase in PHASES]
    found = {"margin_ratio": min(ratios),
             "pull_down_pa": max(printed[f"pull_down_phase{phase}"] for phase in PHASES) * 1e12,
             "decide_mv": max(printed[f"decide_phase{phase}"] for phase in PHASES) * 1e3}
    found |= {f"vref_phase{phase}_v": printed[f"vref_phase{phase}"] for phase in PHASES}

    reference = sum(printed[f"vref_phase{phase}"] for phase in PHASES) / len(PHASES)
    drop = sum(printed[f"r1_phase{phase}"] for phase in PHASES) / len(PHASES)
    if not measure.operating(reference, drop, kelvin):
        # Away from the working point the margin means nothing, so it reads as none.
        found["margin_ratio"] = 0.0
    return found


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_converged(folder / "run.log")
    return figures(measure.read_printed(folder / "run.log", NAMES), float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main():
    return measure.report("startup_margin", measured)


if __name__ == "__main__":
    sys.exit(main())
