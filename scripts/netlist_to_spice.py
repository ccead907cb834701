#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys


def read_cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_names(module):
    names = {}
    for name, net in module["netnames"].items():
        hidden = net.get("hide_name", 0)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\"))
            if bit not in names or (names[bit][1] and not hidden):
                names[bit] = (label, hidden)
    return {bit: label for bit, (label, _) in names.items()}


def convert(netlist, cell_pins, top, supplies):
    module = netlist["modules"][top]
    names = net_names(module)
    ports = []
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if isinstance(bit, str):
                raise ValueError(f"port {name} is tied to constant {bit}")
            if names[bit] != name:
                raise ValueError(f"port {name} shares its net with {names[bit]}; buffer it")
            ports.append(name)

    lines = [f".subckt {top} {' '.join(ports + supplies)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise ValueError(f"{instance}: {kind} is not a kit cell")
        nets = []
        for pin in cell_pins[kind]:
            if pin in ("VDD", "VSS"):
                nets.append(supplies[0] if pin == "VDD" else supplies[1])
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"{instance}: pin {pin} of {kind} is unconnected")
            bit = cell["connections"][pin][0]
            if isinstance(bit, str):
                raise ValueError(f"{instance}: pin {pin} is tied to constant {bit}")
            nets.append(names[bit])
        lines.append(f"xu{number} {' '.join(nets)} {kind}")
    lines.append(f".ends {top}")
    return lines


def arguments(description, generator):
    """The command line that both netlist writers share."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("json")
    parser.add_argument("cells", help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--generator", default=generator)
    return parser


def main():
    args = arguments(__doc__, "scripts/netlist_to_spice.py").parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    try:
        lines = convert(netlist, read_cell_pins(args.cells), args.top, ["vdd", "vss"])
    except (KeyError, ValueError) as error:
        sys.exit(f"netlist_to_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(f"* Generated from rtl/{args.top}.sv by make sequencer ({args.generator}); do not edit.\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
