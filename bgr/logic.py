"""Logic bench: the phase generator's RTL and the kit's cell models in Icarus Verilog."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from bgr import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "chopgen.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# figure, testbench
BENCHES = {"failures": "chopgen_tb", "reset_unknown": "chopgen_reset_tb"}

# Loads outside the cells, in pF. The input phases drive the core's four chopper switches, and the output
# phases the amplifier's switches and the 20 fF of wire that bgr_top estimates for each of them. The mux's
# inputs are given a flip-flop's edge, in ns.
INPUT_PHASE_LOAD = 0.005
OUTPUT_PHASE_LOAD = 0.025
PORT_LOADS = {"PI1": INPUT_PHASE_LOAD, "PI1B": INPUT_PHASE_LOAD, "PI2": INPUT_PHASE_LOAD, "PI2B": INPUT_PHASE_LOAD,
              "PO1": OUTPUT_PHASE_LOAD, "PO1B": OUTPUT_PHASE_LOAD, "PO2": OUTPUT_PHASE_LOAD, "PO2B": OUTPUT_PHASE_LOAD}
SOURCE_TRANSITION = 0.05

# The dead-time chain is the RTL's one generate block of kit cells. Icarus's $sdf_annotate can't find a
# cell inside a generate scope by its path, so the testbenches hand each of these cells its own file.
CHAIN_CELL = re.compile(r"dead_time\[(\d+)\]\.delay$")
KIT_PREFIX = "sky130_fd_sc_hd__"

LIBERTY_TOKEN = re.compile(r'"[^"]*"|[{}():;,]|[^\s{}():;,"\\]+')
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RESULT_NUMBER = re.compile(r"\d+")


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasurementError("SIGNOFF_DIR is not set: run this bench through signoff") from None


def run(command, log, where):
    """Run a tool in the bench's folder with its output in a log; the completed process."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=where, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise measure.MeasurementError(f"{command[0]} did not start: {error}") from None
    (where / log).write_text(done.stdout)
    return done


# Liberty

def liberty_groups(tokens, position):
    """The group that opens at tokens[position] ('{'), as attributes and child groups, and where it ends."""
    group = {"attributes": {}, "children": []}
    position += 1
    while tokens[position] != "}":
        name = tokens[position]
        if tokens[position + 1] == ":":
            group["attributes"][name] = tokens[position + 2].strip('"')
            position += 2
        elif tokens[position + 1] == "(":
            end = tokens.index(")", position)
            arguments = [token.strip('"') for token in tokens[position + 2:end] if token != ","]
            if tokens[end + 1] == "{":
                child, position = liberty_groups(tokens, end + 1)
                child.update(kind=name, arguments=arguments)
                group["children"].append(child)
            else:
                group["attributes"][name] = arguments
                position = end
        else:
            raise measure.MeasurementError(f"{LIBERTY}: cannot read the Liberty near '{name}'")
        position += 1
        if tokens[position] == ";":
            position += 1
    return group, position


def table(group):
    """An NLDM table as (input transitions, loads, values)."""
    values = numpy.array([[float(value) for value in row.split(",")] for row in group["attributes"]["values"]])
    transitions = numpy.array([float(value) for value in group["attributes"]["index_1"][0].split(",")])
    loads = numpy.array([float(value) for value in group["attributes"]["index_2"][0].split(",")])
    if values.shape != (len(transitions), len(loads)):
        raise measure.MeasurementError(f"{LIBERTY}: a {group['kind']} table is not {len(transitions)} by {len(loads)}")
    return transitions, loads, values


def liberty_cells(types):
    """Input capacitances and timing arcs of some cells, from the tt Liberty."""
    if not LIBERTY.is_file():
        raise measure.MeasurementError(f"{LIBERTY} is missing")
    text = LIBERTY.read_text()
    for variable, meaning in (("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance")):
        if not re.search(rf'lu_table_template \("del_1_7_7"\) \{{[^}}]*{variable} : "{meaning}"', text):
            raise measure.MeasurementError(f"{LIBERTY}: del_1_7_7 tables are not indexed by transition, then load")
    cells = {}
    for kind in types:
        start = text.find(f'cell ("{kind}")')
        if start < 0:
            raise measure.MeasurementError(f"{LIBERTY} has no {kind}")
        start = text.index("{", start)
        depth, end = 0, start
        for match in re.finditer(r"[{}]", text[start:]):
            depth += 1 if match[0] == "{" else -1
            if depth == 0:
                end = start + match.end()
                break
        tokens = LIBERTY_TOKEN.findall(text[start:end])
        group, _ = liberty_groups(tokens, 0)
        capacitances, arcs = {}, []
        for pin in group["children"]:
            if pin["kind"] != "pin":
                continue
            if pin["attributes"].get("direction") == "input":
                capacitances[pin["arguments"][0]] = float(pin["attributes"]["capacitance"])
            for timing in pin["children"]:
                kind_of_arc = timing["attributes"].get("timing_type", "combinational")
                if timing["kind"] != "timing" or kind_of_arc != "combinational":
                    continue
                tables = {child["kind"]: table(child) for child in timing["children"] if child["kind"] in TABLES}
                if set(tables) != set(TABLES):
                    raise measure.MeasurementError(f"{LIBERTY}: an arc of {kind} lacks a delay or transition table")
                arcs.append({"from": timing["attributes"]["related_pin"], "to": pin["arguments"][0],
                             "sense": timing["attributes"]["timing_sense"], **tables})
        cells[kind] = {"capacitances": capacitances, "arcs": arcs}
    return cells


def lookup(nldm, transition, load):
    """Bilinear in both indices, and extrapolated beyond the table's edges as timers do."""
    transitions, loads, values = nldm

    def weights(axis, value):
        index = int(numpy.clip(numpy.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, fraction

    row, down = weights(transitions, transition)
    column, across = weights(loads, load)
    near = values[row, column] + across * (values[row, column + 1] - values[row, column])
    far = values[row + 1, column] + across * (values[row + 1, column + 1] - values[row + 1, column])
    return float(near + down * (far - near))


# Design and delays

def kit_cells(where):
    """The RTL's kit-cell instances and the module's ports, as Yosys reads the RTL."""
    script = (f"read_liberty -lib {LIBERTY}; read_verilog -sv {RTL}; "
              "hierarchy -top chopgen; proc; flatten; opt_clean; write_json rtl.json")
    done = run(["yosys", "-q", "-p", script], "yosys.log", where)
    if done.returncode != 0:
        raise measure.MeasurementError(f"Yosys could not read {RTL}; see {where / 'yosys.log'}")
    module = json.loads((where / "rtl.json").read_text())["modules"]["chopgen"]
    cells = {name: cell for name, cell in module["cells"].items() if cell["type"].startswith(KIT_PREFIX)}
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    return cells, ports


def delays(cells, ports, library):
    """Rise and fall delay of every arc of every kit cell, at the load and edges it sees in the design."""
    loads, drivers = {}, {}
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if cell["port_directions"][pin] == "input":
                    loads[bit] = loads.get(bit, 0.0) + library[cell["type"]]["capacitances"][pin]
                else:
                    drivers[bit] = name
    for port, load in PORT_LOADS.items():
        for bit in ports[port]:
            loads[bit] = loads.get(bit, 0.0) + load

    # Cells in order from the mux, so that each sees its inputs' edges
    edges, found, waiting = {}, {}, dict(cells)
    while waiting:
        ready = [name for name, cell in waiting.items()
                 if all(drivers.get(bit) not in waiting for pin, bits in cell["connections"].items()
                        if cell["port_directions"][pin] == "input" for bit in bits)]
        if not ready:
            raise measure.MeasurementError(f"the kit cells {', '.join(sorted(waiting))} form a loop")
        for name in ready:
            cell = waiting.pop(name)
            found[name] = {}
            for arc in library[cell["type"]]["arcs"]:
                source = cell["connections"][arc["from"]][0]
                output = cell["connections"][arc["to"]][0]
                rising, falling = edges.get(source, (SOURCE_TRANSITION, SOURCE_TRANSITION))
                load = loads.get(output, 0.0)
                causes = {"positive_unate": [(rising, falling)], "negative_unate": [(falling, rising)]}.get(
                    arc["sense"], [(rising, falling), (falling, rising)])
                rise = max(lookup(arc["cell_rise"], before_rise, load) for before_rise, _ in causes)
                fall = max(lookup(arc["cell_fall"], before_fall, load) for _, before_fall in causes)
                slew_rise = max(lookup(arc["rise_transition"], before_rise, load) for before_rise, _ in causes)
                slew_fall = max(lookup(arc["fall_transition"], before_fall, load) for _, before_fall in causes)
                # Icarus keeps one path from inputs tied to one net (a NOR2 as an inverter), under the
                # first pin's name, so they share that path at the slower pin's delay.
                tied = [pin for pin, bits in cell["connections"].items() if bits == [source]]
                key = (tied[0], arc["to"])
                earlier = found[name].get(key, (0.0, 0.0))
                found[name][key] = (max(rise, earlier[0]), max(fall, earlier[1]))
                known = edges.get(output, (0.0, 0.0))
                edges[output] = (max(slew_rise, known[0]), max(slew_fall, known[1]))
    return found


def sdf_name(name):
    """An SDF identifier. Every name begins with an escaped character, so that none reads as an SDF keyword."""
    return "".join("\\" + character if index == 0 or not (character.isalnum() or character in "_$") else character
                   for index, character in enumerate(name))


def write_sdf(path, entries):
    """An SDF file of (instance, cell type, arcs); an instance of None is the annotated scope itself."""
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', '  (DESIGN "chopgen")', "  (DIVIDER .)", "  (TIMESCALE 1ns)"]
    for instance, kind, arcs in entries:
        name = "" if instance is None else sdf_name(instance)
        lines += ["  (CELL", f'    (CELLTYPE "{kind}")', f"    (INSTANCE {name})", "    (DELAY (ABSOLUTE"]
        for (source, output), (rise, fall) in sorted(arcs.items()):
            lines.append(f"      (IOPATH {source} {output} ({rise:.4f}:{rise:.4f}:{rise:.4f}) ({fall:.4f}:{fall:.4f}:{fall:.4f}))")
        lines += ["    ))", "  )"]
    path.write_text("\n".join(lines + [")"]) + "\n")


def annotate(where):
    """Write the tt delays of the RTL's kit cells as SDF; the number of dead-time cells.

    The kit's functional models have no delay, its timing models give every path 0 ns, and UNIT_DELAY only
    delays the kit's flip-flops, of which the RTL has none. We take each arc's delay from the tt Liberty at
    the load and edge it sees, so that dead time and output lag show in event time.
    """
    cells, ports = kit_cells(where)
    if not cells:
        raise measure.MeasurementError(f"{RTL} instantiates no kit cells")
    library = liberty_cells(sorted({cell["type"] for cell in cells.values()}))
    found = delays(cells, ports, library)
    top, chain = [], {}
    for name, cell in sorted(cells.items()):
        if "." not in name:
            top.append((name, cell["type"], found[name]))
            continue
        match = CHAIN_CELL.match(name)
        if not match:
            raise measure.MeasurementError(f"the kit cell {name} is in a generate block that the benches do not annotate")
        chain[int(match[1])] = (None, cell["type"], found[name])
    if sorted(chain) != list(range(len(chain))):
        raise measure.MeasurementError(f"the dead-time cells are numbered {sorted(chain)}")
    write_sdf(where / "chopgen.sdf", top)
    for index, entry in chain.items():
        write_sdf(where / f"dead_time_{index}.sdf", [entry])
    return len(chain)


# Benches

def read_result(text, name, returncode):
    """The count that a testbench printed as 'name = N' before it finished."""
    if returncode != 0:
        raise measure.MeasurementError(f"the simulation exited with code {returncode}")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"\s*{name}\s*=", line)]
    if not found:
        raise measure.MeasurementError(f"no '{name} = N' line")
    if len(found) > 1:
        raise measure.MeasurementError(f"{len(found)} lines of '{name} = N'")
    value = lines[found[0]].split("=", 1)[1].strip()
    if not RESULT_NUMBER.fullmatch(value):
        raise measure.MeasurementError(f"'{name} = {value}' is not a count")

    # Icarus prints this line when $finish ends the run, so the bench reached its end
    if not any("$finish called" in line for line in lines[found[0] + 1:]):
        raise measure.MeasurementError(f"the bench did not reach its $finish after '{name} = {value}'")
    return int(value)


def simulate(bench, figure, chain_cells, where):
    source = ROOT / "benches" / f"{bench}.sv"
    missing = [path for path in [source, RTL, *MODELS] if not path.is_file()]
    if missing:
        raise measure.MeasurementError(f"{', '.join(map(str, missing))} missing")

    # The kit's timing models without FUNCTIONAL, whose specify paths take the SDF delays. A model file
    # holds cells that don't elaborate (lpflow_bleeder), so the bench is the one root.
    compiled = run(["iverilog", "-g2012", "-gspecify", "-Ttyp", f"-I{source.parent}", "-s", bench, f"-P{bench}.DelayCells={chain_cells}",
                    "-o", f"{bench}.vvp", source, RTL, *MODELS], f"{bench}.compile.log", where)
    if compiled.returncode != 0:
        raise measure.MeasurementError(f"{bench} did not compile; see {where / (bench + '.compile.log')}")

    done = run(["vvp", "-n", f"{bench}.vvp"], f"{bench}.log", where)
    log = where / f"{bench}.log"
    if re.search(r"^SDF (ERROR|WARNING)", done.stdout, re.M):
        raise measure.MeasurementError(f"{bench}: the delays were not all annotated; see {log}")
    try:
        return read_result(done.stdout, figure, done.returncode)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{bench}: {error}; see {log}") from None


def measured():
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    chain_cells = annotate(where)
    return {figure: simulate(bench, figure, chain_cells, where) for figure, bench in BENCHES.items()}


def main():
    return measure.report("logic", measured)


if __name__ == "__main__":
    sys.exit(main())
