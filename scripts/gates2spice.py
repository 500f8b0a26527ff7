#!/usr/bin/env python3
"""Write the synthesised control logic as a SPICE subcircuit of sg13g2 cells."""

import argparse
import json
import re
import sys

PORT_ORDER = [
    "clk", "fast", "thr[2]", "thr[1]", "thr[0]", "por_n", "trip", "osc",
    "az", "strobe", "hdr_fast_n", "hdr_slow_n", "osc_en",
    "seg_vss[8]", "seg_vss[7]", "seg_vss[6]", "seg_vss[5]",
    "seg_vss[4]", "seg_vss[3]", "seg_vss[2]", "seg_vss[1]",
    "flag", "rst_n",
]


def spice_name(bit_name):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit_name).strip("_")


def read_cell_ports(spice_path):
    ports = {}
    with open(spice_path) as library:
        for line in library:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    """Map each bit number to one name, preferring port names."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}[{index + port.get('offset', 0)}]"
            names[bit] = label
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"
    return names


def convert(netlist, cell_ports, top):
    module = netlist["modules"][top]
    names = net_names(module)
    missing = [port for port in PORT_ORDER if port not in names.values()]
    if missing:
        raise ValueError(f"ports missing from the netlist: {', '.join(missing)}")

    lines = [
        "* Control logic as sg13g2 cells, written by scripts/gates2spice.py from the Yosys netlist",
        ".subckt headsag_ctrl_gates " + " ".join(spice_name(p) for p in PORT_ORDER) + " vdd vss",
    ]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {kind} of {instance} is not in the kit's SPICE library")
        nodes = []
        for pin in cell_ports[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if isinstance(bit, str):
                    nodes.append("vss" if bit == "0" else "vdd")
                else:
                    nodes.append(spice_name(names[bit]))
            else:
                raise ValueError(f"pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"xg{number} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends headsag_ctrl_gates")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("cell_library")
    parser.add_argument("output")
    parser.add_argument("--top", default="headsag_ctrl")
    arguments = parser.parse_args()

    with open(arguments.json_netlist) as source:
        netlist = json.load(source)
    try:
        text = convert(netlist, read_cell_ports(arguments.cell_library), arguments.top)
    except (KeyError, ValueError) as error:
        sys.exit(f"gates2spice: {error}")
    with open(arguments.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
