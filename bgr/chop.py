"""chop bench: the chopped reference at the centre code against its two static phases.

Prints vref_v, dc_gap_mv, ripple_mvpp, offset_uv and idd_ua, with the phases' timing.
"""

import re
import sys

import numpy

from bgr import measure, ngspice, phases

STATIC = ["vtap", "vref", "difference", "r1"]
GAIN = ["balanced_tap", "balanced_drop", "direct_tap"]
PRINTED = [f"{name}_phase{{phase}}" for name in ("vtap", "difference", "gate") + tuple(GAIN)]
CLOCK = ngspice.ROOT / "build" / "clock.inc"
GENERATOR = ngspice.ROOT / "build" / "chopgen.spice"
# The chopped run starts 95 CLK edges after reset, its flops set by .ic to the state that those edges leave,
# so that it simulates the last 16 us of the 64 us bypass count and not all of it. The startup bench runs
# the whole count from power-up.
PRESET_EDGES = 95
RUN = "30u"
# Storage nodes of the kit's dfrtp_1 and dfrtn_1: the master latch and its inverse, the slave and its
# inverse. Q follows the slave.
FLOP_NODES = {"a_761_289#": "master", "a_543_47#": "master_n", "a_1108_47#": "slave", "a_1283_21#": "slave_n"}
INVERTER = re.compile(r"sky130_fd_sc_hd__(clk)?inv_\d+$")
FLOP = re.compile(r"sky130_fd_sc_hd__dfrt([pn])_1$")
WAVES = ["v(vref)", "v(xtop.vtap)", "i(vdd)", "v(xtop.bypass_n)"]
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


def figures(printed, wave, kelvin, supply, started=True):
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
                      "lag_min_ns": timing["lag_min"] * 1e9, "skew_ps": timing["skew"] * 1e12}
    if not started or not measure.operating(reference, static["r1"], kelvin):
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
        # where Vref goes when the clock stops and the chopper stands in one static phase
        "stopped_clock_mv": max(abs(printed[f"vref_phase{phase}"] - reference) for phase in (0, 1)) * 1e3,
        **timing_figures,
    }


def generator_state(edges):
    """The generator's registers after a number of rising CLK edges from reset, as rtl/chopgen.sv counts them:
    the Johnson divider, the ripple counter of divider[1]'s falls, and the bypass flop set by the 32nd fall."""
    first = second = falls = 0
    for _ in range(edges):
        falls += first == 1 and second == 0
        first, second = second, 1 - first
    state = {"divider_1_": first, "divider_0_": second, "bypass_n": int(falls >= 32)}
    state |= {f"count_{bit}_": (falls % 32 >> bit) & 1 for bit in range(5)}
    return state


def preset(netlist, edges, supply):
    """.ic lines that set every flop of the generator's netlist to its state after a number of edges, with CLK
    low: the slave to Q, and the master to D where it is transparent and to Q where it holds."""
    levels = {"vdd": 1, "vss": 0, "clk": 0, **generator_state(edges)}
    cells = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "chopgen"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            cells.append([word.lower() for word in words[:-1]] + [words[-1]])
    # inverters of known nets, until none is left to resolve
    inverters = [cell for cell in cells if INVERTER.match(cell[-1])]
    while True:
        found = {cell[6]: 1 - levels[cell[1]] for cell in inverters if cell[1] in levels and cell[6] not in levels}
        if not found:
            break
        levels |= found
    flops = [(cell, FLOP.match(cell[-1])[1]) for cell in cells if FLOP.match(cell[-1])]
    if len(flops) != 8:
        raise measure.MeasurementError(f"the generator's netlist has {len(flops)} flops, where rtl/chopgen.sv has 8")
    lines = []
    for cell, edge in flops:
        name, clock, data, output = cell[0], cell[1], cell[2], cell[8]
        missing = [net for net in (clock, data, output) if net not in levels]
        if missing:
            raise measure.MeasurementError(f"no level for {', '.join(missing)} of flop {name}")
        # dfrtp's master follows D while CLK is low, dfrtn's while its clock is high
        transparent = levels[clock] == (0 if edge == "p" else 1)
        master = levels[data] if transparent else levels[output]
        node_levels = {"master": master, "master_n": 1 - master, "slave": levels[output], "slave_n": 1 - levels[output]}
        lines += [f".ic v(xtop.xgen.{name}.{node})={node_levels[role] * supply:g}" for node, role in FLOP_NODES.items()]
    return lines


def inputs(reset="pwl(0 0 {release} 0 {release+2n} {supply})"):
    """The centre code and the clock, reset, chop and phase inputs, each through 1 kOhm with 2 ns edges."""
    lines = [f'.include "{CLOCK}"', "vdd VDD 0 {supply}",
             "bclock clock_drive 0 v=v(VDD)*v(clock_unit)", "rclock clock_drive CLK 1k",
             f"vreset reset_drive 0 {reset}", "rreset reset_drive RST_N 1k",
             "vchop chop_drive 0 {supply*chop_select}", "rchop chop_drive CHOP_EN 1k",
             "vphase phase_drive 0 {supply*phase_select}", "rphase phase_drive PHASE 1k",
             "rcurve_en 0 CURVE_EN 1k",
             "vhigh high_drive 0 {supply}", "vlow low_drive 0 0", "rtrim4 high_drive TRIM4 1k"]
    lines += [f"rtrim{bit} low_drive TRIM{bit} 1k" for bit in range(3, -1, -1)]
    lines += ["xtop VDD 0 CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top", "cload VREF 0 2p",
              # Small-signal gain from EB - EA to the tap
              # A current into EAS drops across the balancing resistor, which the loop sees as a change of
              # EB - EA; the same current into EA shows what it does to Q1 alone. Both sources are 0 A at DC.
              "ibalanced 0 xtop.xcore.eas dc 0 ac 0", "idirect 0 xtop.ea dc 0 ac 0"]
    return lines


def static_deck(supply):
    """One static phase with reset held low: its point, then the tap's response to each injection."""
    def body(phase, raw, start):
        lines = inputs()
        lines += start if start is not None else [".nodeset v(vref)=1.2 v(xtop.vtap)=1.2"]
        lines += [phases.TOLERANCE, f".param supply={supply} phase_select={phase} chop_select=0 release=50n",
                  ".control", *phases.point_lines(phase, raw),
                  f"let vtap_phase{phase} = v(xtop.vtap)", f"let difference_phase{phase} = v(xtop.eb) - v(xtop.ea)",
                  f"let gate_phase{phase} = v(xtop.gate)",
                  f"print vtap_phase{phase} difference_phase{phase} gate_phase{phase}",
                  "alter ibalanced acmag=1", "ac lin 1 1 1",
                  f"let balanced_tap_phase{phase} = real(v(xtop.vtap))",
                  f"let balanced_drop_phase{phase} = real(v(xtop.xcore.eas) - v(xtop.ea))",
                  f"print balanced_tap_phase{phase} balanced_drop_phase{phase}",
                  "alter ibalanced acmag=0", "alter idirect acmag=1", "ac lin 1 1 1",
                  f"let direct_tap_phase{phase} = real(v(xtop.vtap))", f"print direct_tap_phase{phase}", ".endc"]
        return lines
    return body


def chopped_deck(supply, gate, generator):
    """Chopping from the mean of the static points, GATE set there, the filter bypassed until the count ends,
    which the generator's preset brings 16 us after the start."""
    saved = " ".join(WAVES + [f"v(xtop.{name})" for name in PHASES])
    # res_xhigh_po's body overflows in the first Newton steps from zero, so the filter starts at 1.2 V.
    # Microvolt figures: reltol 1e-3 would allow 1.2 mV at 1.2 V.
    return inputs(reset="{supply}") + [".nodeset v(vref)=1.2 v(xtop.vtap)=1.2", f".ic v(xtop.gate)={gate:.9g}",
                                       *preset(generator, PRESET_EDGES, supply), ".option reltol=1e-4",
                                       f".param supply={supply} phase_select=0 chop_select=1",
                       ".control", f"save {saved}", f"tran 20n {RUN} 0 100n",
                       # every time point, for the phases' edges
                       "set wr_singlescale", "set wr_vecnames", f"wrdata chop_wave.txt {saved}", ".endc"]


def measured():
    _, _, folder = ngspice.environment()
    supply, kelvin = phases.corner()
    solution = phases.solve("static", static_deck(supply), PRINTED, kelvin)
    started = phases.judged(solution, kelvin, "chop")
    printed = solution.printed()
    gate = (printed["gate_phase0"] + printed["gate_phase1"]) / 2
    if not GENERATOR.exists():
        raise measure.MeasurementError(f"{GENERATOR} is missing: run make first")
    log = ngspice.run("chopped", chopped_deck(supply, gate, GENERATOR.read_text()))
    measure.check_converged(log)
    wave = measure.read_table(folder / "chop_wave.txt", WAVES + [f"v(xtop.{name})" for name in PHASES])
    return figures(printed, wave, kelvin, supply, started)


def main():
    return measure.report("chop", measured)


if __name__ == "__main__":
    sys.exit(main())
