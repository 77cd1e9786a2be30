#!/usr/bin/env python3
"""Sequencer JSON to SPICE netlister."""

import argparse
import json
import os
import re
import sys

POWER = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDDL"}
PORTS = ("VDDL VSS CLK RST_N DIN0 DIN1 DIN2 DIN3 DEN STB "
         "ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 DOUT0 DOUT1 DOUT2 DOUT3 BUSY").split()


def fail(message):
    sys.exit(f"seq_netlist: error: {message}")


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of the cell library."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
        index += 1
    return pins


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", nargs="?", default="build/seq/seq.json")
    parser.add_argument("spice", nargs="?", default="build/seq/seq.spice")
    parser.add_argument("--top", default="seq")
    parser.add_argument("--cells", default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    args = parser.parse_args()

    # Load the design and the cell pin orders
    print(f"seq_netlist: reading {args.json}")
    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design.get("modules", {}):
        fail(f"module {args.top} not found in {args.json}")
    module = design["modules"][args.top]
    cell_pins = read_cell_pins(args.cells)
    print(f"seq_netlist: {len(cell_pins)} cells in {args.cells}")

    # Name the port bits
    net = {}
    port_names = ["VDDL", "VSS"]
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            bit_name = f"{name}{index}" if len(bits) > 1 else name
            if isinstance(bit, str):
                fail(f"port bit {bit_name} is tied to constant {bit}, which a SPICE port cannot carry")
            if bit in net:
                fail(f"port bits {net[bit]} and {bit_name} share a net, which a SPICE port cannot carry")
            net[bit] = bit_name
            port_names.append(bit_name)
    if port_names != PORTS:
        fail(f"ports {' '.join(port_names)} differ from the expected {' '.join(PORTS)}")

    # Name internal nets after their public names where Yosys kept one
    used = set(port_names)
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in net:
                continue
            label = spice_name(f"{name}_{index}" if len(info["bits"]) > 1 else name)
            if info.get("hide_name", 0) or label in used:
                label = f"n{bit}"
            net[bit] = label
            used.add(label)

    def net_of(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                fail(f"{where} is tied to undefined value {bit}")
            return CONSTANT[bit]
        if bit not in net:
            net[bit] = f"n{bit}"
        return net[bit]

    # Connect every instance in the pin order of its subcircuit
    lines = []
    counts = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_pins:
            fail(f"instance {name} is of unknown cell {kind}")
        pins = cell_pins[kind]
        connections = cell["connections"]
        for pin in connections:
            if pin not in pins:
                fail(f"instance {name} ({kind}) has pin {pin}, which the cell does not have")
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            if pin not in connections:
                # An unused output (the spare side of a tie cell) gets a net of its own
                if cell.get("port_directions", {}).get(pin) == "output":
                    nodes.append(spice_name(f"open_{name}_{pin}"))
                    continue
                fail(f"instance {name} ({kind}) leaves input pin {pin} unconnected")
            bits = connections[pin]
            if len(bits) != 1:
                fail(f"instance {name} ({kind}) pin {pin} has {len(bits)} bits")
            nodes.append(net_of(bits[0], f"{name}.{pin}"))
        lines.append(f"X{len(lines) + 1}_{kind.replace('sky130_fd_sc_hd__', '')} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    # Write the subcircuit
    with open(args.spice, "w") as handle:
        handle.write(f"* Generated by scripts/seq_netlist.py from {os.path.basename(args.json)} (Yosys JSON), do not edit\n")
        handle.write(f".subckt {args.top} {' '.join(port_names)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")
    print(f"seq_netlist: {len(lines)} instances of {len(counts)} cell types")
    for kind in sorted(counts):
        print(f"seq_netlist:   {counts[kind]:4d} {kind}")
    print(f"seq_netlist: wrote {args.spice}")


if __name__ == "__main__":
    main()
