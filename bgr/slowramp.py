"""Post-processing of the slowramp bench: prints vref_v."""

import os
import sys
from pathlib import Path

from bgr import measure


def figures(printed, kelvin):
    reference, drop, bypass = printed["vref_final"], printed["r1_final"], printed["bypass_final"]
    if not measure.operating(reference, drop, kelvin, low=0.0, high=float("inf")):
        # A core that came up in a wrong state can still hold VREF in range through the bypass.
        return {"vref_v": 0.0, "r1_ratio": measure.core_current_ratio(drop, kelvin), "bypass_uv": bypass * 1e6}
    if not abs(bypass) <= measure.BYPASS_VOLTS:
        raise measure.MeasurementError(f"{bypass * 1e6:.4g} uV across the closed bypass: a false state of the filter")
    return {"vref_v": reference, "r1_ratio": measure.core_current_ratio(drop, kelvin), "bypass_uv": bypass * 1e6}


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    printed = measure.read_printed(folder / "run.log", ["vref_final", "r1_final", "bypass_final"])
    return figures(printed, float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main():
    return measure.report("slowramp", measured)


if __name__ == "__main__":
    sys.exit(main())
