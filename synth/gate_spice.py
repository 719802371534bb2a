#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import json
import re
import sys
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def cell_ports(spice_text):
    """Port order of every subcircuit in a cell library's SPICE."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError("no subcircuit in the cell library's SPICE")
    return ports


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module):
    names = {}

    def name(bits, base):
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            label = spice_name(base if len(bits) == 1 else f"{base}{index}")
            names.setdefault(bit, label)

    for port, entry in module["ports"].items():
        name(entry["bits"], port)
    for net, entry in module["netnames"].items():
        if not entry.get("hide_name"):
            name(entry["bits"], net)
    return names


def port_list(module):
    ports = []
    seen = set()
    for port, entry in module["ports"].items():
        if entry["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {entry['direction']}; only inputs and outputs are supported")
        bits = entry["bits"]
        for index, bit in reversed(list(enumerate(bits))):
            label = port if len(bits) == 1 else f"{port}[{index}]"
            if isinstance(bit, str):
                raise NetlistError(f"port {label} is tied to the constant {bit}")
            if bit in seen:
                raise NetlistError(f"port {label} shares its net with another port")
            seen.add(bit)
            ports.append(bit)
    return ports


def subcircuit(netlist, top, library, power="VDD", ground="VSS"):
    try:
        module = netlist["modules"][top]
    except KeyError as error:
        raise NetlistError(f"no module {top} in the gate netlist") from error

    names = bit_names(module)
    ports = port_list(module)
    lines = [f".subckt {top} {' '.join(names[bit] for bit in ports)} {power} {ground}"]

    for count, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {kind} of {instance} is not in the cell library")
        label = f"g{count}" if cell.get("hide_name") else spice_name(instance)
        nodes = []
        for pin in library[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or isinstance(bits[0], str):
                    raise NetlistError(f"pin {pin} of {instance} is not one plain net")
                nodes.append(names.get(bits[0], f"n{bits[0]}"))
            else:
                nodes.append(f"open_{label}_{pin}")
        unknown = set(cell["connections"]) - set(library[kind])
        if unknown:
            raise NetlistError(f"{instance} uses pins {sorted(unknown)} that {kind} does not have")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: gate_spice.py NETLIST.json CELLS.spice TOP", file=sys.stderr)
        return 2
    json_path, cells_path, top = arguments
    try:
        netlist = json.loads(Path(json_path).read_text())
        library = cell_ports(Path(cells_path).read_text())
        text = subcircuit(netlist, top, library)
    except (OSError, ValueError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    print(f"* {top} gate netlist, written by synth/gate_spice.py from the Yosys netlist")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
