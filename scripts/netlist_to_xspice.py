#!/usr/bin/env python3
"""Write a Yosys JSON netlist of generic gates and flops as an XSPICE digital subcircuit."""

import json
import re
import sys

from netlist_to_spice import arguments, net_names, read_cell_pins

# Gate delays near the kit's minimum cells at a light load (typical Liberty), in s.
GATE_DELAY = 50e-12
FLOP_DELAY = 200e-12
RESET_DELAY = 250e-12
LATCH_DELAY = 100e-12
CLOCK_GATE_DELAY = 70e-12
BRIDGE_DELAY = 10e-12
OUTPUT_EDGE = 100e-12

GATES = {"$_NOT_": "d_inverter", "$_BUF_": "d_buffer", "$_AND_": "d_and", "$_NAND_": "d_nand",
         "$_OR_": "d_or", "$_NOR_": "d_nor", "$_XOR_": "d_xor", "$_XNOR_": "d_xnor"}
FLOP = re.compile(r"^\$_DFF_([PN])(?:([PN])([01]))?_$")
CLOCK_GATE = "sg13g2_lgcp_1"


class Writer:
    def __init__(self, module):
        self.names = net_names(module)
        for name, port in module["ports"].items():
            if port["direction"] == "input":
                self.names[port["bits"][0]] = name
        self.constants = set()

    def net(self, bits, invert=False):
        if len(bits) != 1:
            raise ValueError(f"a pin of {len(bits)} bits")
        bit = bits[0]
        if bit in ("0", "1"):
            self.constants.add(bit)
            name = "d_one" if bit == "1" else "d_zero"
        elif isinstance(bit, str):
            raise ValueError(f"a pin tied to '{bit}'")
        else:
            name = "d_" + self.names[bit]
        return ("~" if invert else "") + name


def pin(cell, name, instance):
    if name not in cell["connections"]:
        raise ValueError(f"{instance}: pin {name} of {cell['type']} is unconnected")
    return cell["connections"][name]


def convert(netlist, top, buffer, buffer_pins, generator):
    module = netlist["modules"][top]
    writer = Writer(module)
    inputs, outputs = [], []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} has {len(port['bits'])} bits")
        (inputs if port["direction"] == "input" else outputs).append((name, port["bits"]))

    logic = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind in GATES:
            ins = [writer.net(pin(cell, p, instance)) for p in ("A", "B") if p in cell["connections"]]
            out = writer.net(pin(cell, "Y", instance))
            model = GATES[kind][2:] + "_gate"
            if len(ins) == 1:
                logic.append(f"a{number} {ins[0]} {out} {model}")
            else:
                logic.append(f"a{number} [{' '.join(ins)}] {out} {model}")
        elif FLOP.match(kind):
            clock_edge, reset_level, value = FLOP.match(kind).groups()
            data = writer.net(pin(cell, "D", instance))
            clock = writer.net(pin(cell, "C", instance), invert=clock_edge == "N")
            reset = set_ = "null"
            if reset_level:
                control = writer.net(pin(cell, "R", instance), invert=reset_level == "N")
                if value == "0":
                    reset = control
                else:
                    set_ = control
            out = writer.net(pin(cell, "Q", instance))
            logic.append(f"a{number} {data} {clock} {set_} {reset} {out} null flop")
        elif kind == CLOCK_GATE:
            clock = writer.net(pin(cell, "CLK", instance))
            gate = writer.net(pin(cell, "GATE", instance))
            out = writer.net(pin(cell, "GCLK", instance))
            # The kit's cell latches GATE while CLK is low and ANDs it with CLK.
            latched = "d_" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$")) + "_latch"
            logic.append(f"a{number} {gate} ~{clock} null null {latched} null latch")
            logic.append(f"a{number}_and [{clock} {latched}] {out} clock_and")
        else:
            raise ValueError(f"{instance}: no XSPICE model for {kind}")

    ports = [name for name, _ in inputs + outputs]
    lines = [f"* Generated from rtl/{top}.sv by make sequencer ({generator}); do not edit.",
             f".subckt {top} {' '.join(ports)} vdd vss"]

    lines.append("\n* INPUT BRIDGES")
    analog = " ".join(name for name, _ in inputs)
    digital = " ".join(writer.net(bits) for _, bits in inputs)
    lines.append(f"ain [{analog}] [{digital}] in_bridge")

    lines.append("\n* LOGIC")
    for constant in sorted(writer.constants):
        if constant == "1":
            lines.append("aone d_one pullup")
        else:
            lines.append("azero d_zero pulldown")
    lines.extend(logic)

    lines.append("\n* OUTPUT BUFFERS")
    digital = " ".join(writer.net(bits) for _, bits in outputs)
    drives = " ".join(f"{name}_drive" for name, _ in outputs)
    lines.append(f"aout [{digital}] [{drives}] out_bridge")
    for name, _ in outputs:
        nets = {"A": f"{name}_drive", "X": name, "Y": name, "VDD": "vdd", "VSS": "vss"}
        if any(p not in nets for p in buffer_pins):
            raise ValueError(f"{buffer} has pins {buffer_pins}, not a buffer's")
        lines.append(f"x{name} {' '.join(nets[p] for p in buffer_pins)} {buffer}")

    lines.append("\n* MODELS")
    gate_kinds = sorted({GATES[c["type"]] for c in module["cells"].values() if c["type"] in GATES})
    for kind in gate_kinds:
        lines.append(f".model {kind[2:]}_gate {kind} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}")
    # d_dff adds its rise and fall delays to clk_delay.
    lines.append(f".model flop d_dff clk_delay={FLOP_DELAY - BRIDGE_DELAY:g} "
                 f"reset_delay={RESET_DELAY - BRIDGE_DELAY:g} set_delay={RESET_DELAY - BRIDGE_DELAY:g} "
                 f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}")
    if any(c["type"] == CLOCK_GATE for c in module["cells"].values()):
        lines.append(f".model latch d_dlatch data_delay={LATCH_DELAY:g} enable_delay={LATCH_DELAY:g} "
                     f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}")
        lines.append(f".model clock_and d_and rise_delay={CLOCK_GATE_DELAY:g} "
                     f"fall_delay={CLOCK_GATE_DELAY:g}")
    if "1" in writer.constants:
        lines.append(".model pullup d_pullup")
    if "0" in writer.constants:
        lines.append(".model pulldown d_pulldown")
    lines.append(f".model in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
                 f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}")
    lines.append(f".model out_bridge dac_bridge out_low=0 out_high={{vdd}} "
                 f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = arguments(__doc__, "scripts/netlist_to_xspice.py")
    parser.add_argument("--buffer", default="sg13g2_buf_1", help="kit cell behind each output")
    args = parser.parse_args()

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        cell_pins = read_cell_pins(args.cells)
        if args.buffer not in cell_pins:
            raise ValueError(f"{args.buffer} is not a kit cell")
        lines = convert(netlist, args.top, args.buffer, cell_pins[args.buffer], args.generator)
    except (OSError, json.JSONDecodeError, KeyError, ValueError) as error:
        sys.exit(f"netlist_to_xspice: {error}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
