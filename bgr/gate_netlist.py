#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def default_cells() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_ports(path: Path) -> dict[str, list[str]]:
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell SPICE {path}: {error.strerror}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt in cell SPICE {path}")
    return ports


def read_design(path: Path) -> dict:
    try:
        with path.open() as stream:
            design = json.load(stream)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no Yosys 'modules' object")
    return design


def find_top(design: dict, name: str | None) -> tuple[str, dict]:
    modules = design["modules"]
    if name is not None:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the netlist")
        return name, modules[name]
    tops = [key for key, module in modules.items()
            if isinstance(module, dict) and int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module; name it with --top")
    return tops[0], modules[tops[0]]


def spice_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def bit_label(name: str, width: int, index: int) -> str:
    return name if width == 1 else f"{name}[{index}]"


def name_nets(module: dict) -> tuple[list[str], dict[int, str]]:
    """Name every bit: ports by their own names, then public wires, then net<bit>."""
    nets = {}
    taken = {"vdd", "vss", "0"}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = bit_label(port, len(bits), index)
            if not isinstance(bit, int):
                raise NetlistError(f"port {label} is the constant {bit!r}, which a subcircuit port cannot be")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {label} are one net, which SPICE cannot alias")
            node = spice_name(label)
            if node.lower() in taken:
                raise NetlistError(f"port {label} clashes with another port or a supply")
            taken.add(node.lower())
            nets[bit] = node
            ports.append(node)

    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            node = spice_name(bit_label(wire, len(bits), index))
            if isinstance(bit, int) and bit not in nets and node.lower() not in taken:
                taken.add(node.lower())
                nets[bit] = node
    return ports, nets


def net_node(bit, nets: dict[int, str], taken: set[str]) -> str:
    if isinstance(bit, str):
        return CONSTANTS[bit]
    if bit not in nets:
        node = f"net{bit}"
        while node.lower() in taken:
            node += "_"
        taken.add(node.lower())
        nets[bit] = node
    return nets[bit]


def build(design: dict, top: str | None, cell_ports: dict[str, list[str]], source: str, cells_source: str) -> str:
    name, module = find_top(design, top)
    ports, nets = name_nets(module)
    taken = {node.lower() for node in nets.values()} | {"vdd", "vss", "0"}

    driven = {bit for info in module["ports"].values() if info["direction"] == "input" for bit in info["bits"]}
    readers = [(bit, f"output port {port}") for port, info in module["ports"].items()
               if info["direction"] == "output" for bit in info["bits"]]
    directions_known = True
    instances = []
    names = set()
    for index, (cell, info) in enumerate(module.get("cells", {}).items()):
        kind = info["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell} is of type {kind}, which the kit's SPICE does not have")
        connections = info["connections"]
        directions = info.get("port_directions", {})
        directions_known = directions_known and bool(directions)
        for pin in connections:
            if pin not in cell_ports[kind]:
                raise NetlistError(f"cell {cell} ({kind}) connects pin {pin}, which the cell does not have")

        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is unconnected")
            bit = bits[0]
            if isinstance(bit, str) and (bit not in CONSTANTS or directions.get(pin) == "output"):
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is the constant {bit!r}, which cannot be tied")
            if directions.get(pin) == "output":
                driven.add(bit)
            elif isinstance(bit, int):
                readers.append((bit, f"pin {pin} of cell {cell}"))
            nodes.append(net_node(bit, nets, taken))

        instance = "X" + (spice_name(cell) if not info.get("hide_name", 1) else str(index))
        while instance.lower() in names:
            instance += "_"
        names.add(instance.lower())
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    # Undriven nets, where Yosys gave every cell's pin directions
    for bit, reader in readers if directions_known else []:
        if bit not in driven:
            raise NetlistError(f"{reader} is on net {nets[bit]}, which nothing drives")

    lines = [
        f"* {name}: generated by bgr/gate_netlist.py from {source},",
        f"* with the port order of {cells_source}. Do not edit.",
        f"* {design.get('creator', 'creator unknown')}, {len(instances)} cells",
        f".subckt {name} VDD VSS {' '.join(ports)}",
        *instances,
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--cells", type=Path, default=default_cells(), help="kit cell SPICE")
    arguments = parser.parse_args(argv)

    try:
        cell_ports = read_cell_ports(arguments.cells)
        design = read_design(arguments.netlist)
        text = build(design, arguments.top, cell_ports, str(arguments.netlist), arguments.cells.name)
    except NetlistError as error:
        print(f"gate_netlist: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        print(f"gate_netlist: error: {arguments.netlist} is not a Yosys netlist ({type(error).__name__}: {error})",
              file=sys.stderr)
        return 1

    try:
        arguments.output.write_text(text)
    except OSError as error:
        print(f"gate_netlist: error: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
