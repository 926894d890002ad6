"""Post-processing of the startup_margin case: how far the start-up's decision sits from its threshold."""

import sys

from bgr import measure, ngspice, phases, psrr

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


def deck(supply):
    def body(phase, raw, start):
        lines = psrr.tied_inputs(supply)
        # res_xhigh_po's body overflows in the first Newton steps from zero, so the filter starts at 1.2 V
        lines += start if start is not None else [".nodeset v(vref)=1.2 v(xtop.vtap)=1.2"]
        # A pull-down current of picoamps needs a tight current tolerance.
        lines += [".option gminfactor=3 abstol=1e-15", phases.TOLERANCE,
                  f".param supply={supply} phase_select={phase}", ".control",
                  *phases.point_lines(phase, raw),
                  # xmsm1 to xmsm4 sink four times xmsd's current from DECIDE
                  "let decide_mirror = 4",
                  f"let decide_phase{phase} = v(xtop.xstart.decide)",
                  f"let pull_down_phase{phase} = @m.xtop.xstart.xmpd.msky130_fd_pr__nfet_01v8[id]",
                  f"let sense_phase{phase} = @m.xtop.xstart.xmsd.msky130_fd_pr__nfet_01v8[id]",
                  f"let pull_up_phase{phase} = @r.xtop.xstart.xrup.rend1[i]",
                  f"print decide_mirror decide_phase{phase} pull_down_phase{phase} sense_phase{phase} pull_up_phase{phase}",
                  ".endc"]
        return lines
    return body


def from_solution(solution, kelvin):
    """The figures from both static phases' points, which the solution numbers 0 and 1."""
    if phases.judged(solution, kelvin, "startup_margin"):
        values = solution.printed()
        printed = {"decide_mirror": values["decide_mirror"]}
        for phase in PHASES:
            printed |= {f"{quantity}_phase{phase}": values[f"{quantity}_phase{phase - 1}"] for quantity in QUANTITIES}
        return figures(printed, kelvin)
    return {"margin_ratio": 0.0}


def measured():
    ngspice.environment()
    supply, kelvin = phases.corner()
    names = ["decide_mirror"] + [f"{quantity}_phase{{phase}}" for quantity in ("decide", "pull_down", "sense", "pull_up")]
    return from_solution(phases.solve("margin", deck(supply), names, kelvin), kelvin)


def main():
    return measure.report("startup_margin", measured)


if __name__ == "__main__":
    sys.exit(main())
