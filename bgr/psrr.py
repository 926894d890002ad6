"""Post-processing of the psrr bench: prints dc_db."""

import os
import sys
from pathlib import Path

from bgr import measure

NAMES = [f"{name}_phase{phase}" for phase in (0, 1) for name in ("vref", "r1", "real", "imaginary")]


def figures(printed, kelvin):
    reference = (printed["vref_phase0"] + printed["vref_phase1"]) / 2
    drop = (printed["r1_phase0"] + printed["r1_phase1"]) / 2
    if not measure.operating(reference, drop, kelvin):
        # A reference that never started ignores its supply, so it gets no rejection figure.
        return {"dc_db": 0.0}
    gains = [complex(printed[f"real_phase{phase}"], printed[f"imaginary_phase{phase}"]) for phase in (0, 1)]
    return {"dc_db": measure.rejection_db(gains)}


def measured():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measure.check_converged(folder / "run.log")
    return figures(measure.read_printed(folder / "run.log", NAMES), float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main():
    return measure.report("psrr", measured)


if __name__ == "__main__":
    sys.exit(main())
