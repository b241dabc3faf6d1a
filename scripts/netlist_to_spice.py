#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as an ngspice subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd_logic", "VSS": "vss"}

# rst_p and gnd_n drive the gate drivers of the wide hv port switches
OUTPUT_BUFFERS = {"rst_p": "sg13g2_buf_4", "gnd_n": "sg13g2_buf_4"}
DEFAULT_BUFFER = "sg13g2_buf_2"

TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    try:
        lines = Path(spice_path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {spice_path}: {error}") from error
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def read_module(json_path, top=None):
    try:
        design = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read netlist {json_path}: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{json_path} holds no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        candidates = tops or list(modules)
        if len(candidates) != 1:
            raise NetlistError(f"cannot tell the top module among {sorted(modules)}")
        top = candidates[0]
    if top not in modules:
        raise NetlistError(f"module {top} not in {json_path}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return top, module


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.strip("_") or "net"


class Namer:
    """Names every bit once: ports by name, other public wires by name, the rest n<bit>."""

    def __init__(self, module):
        self.names = {}
        self.used = set()
        self.ties = {}
        for name, port in module["ports"].items():
            bits = port.get("bits")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"port {name} must be one bit")
            if not isinstance(bits[0], int) or bits[0] in self.names:
                continue
            if port.get("direction") == "output":
                self._claim(bits[0], f"{spice_name(name)}_core")
            else:
                self._claim(bits[0], spice_name(name))
        for name, net in module.get("netnames", {}).items():
            if net.get("hide_name", 1):
                continue
            bits = net.get("bits", [])
            for index, bit in enumerate(bits):
                if isinstance(bit, int) and bit not in self.names:
                    suffix = f"_{index}" if len(bits) > 1 else ""
                    self._claim(bit, spice_name(name) + suffix)

    def _claim(self, bit, name):
        candidate = name
        count = 1
        while candidate in self.used:
            candidate = f"{name}_{count}"
            count += 1
        self.names[bit] = candidate
        self.used.add(candidate)

    def net(self, bit):
        if isinstance(bit, int):
            if bit not in self.names:
                self._claim(bit, f"n{bit}")
            return self.names[bit]
        if bit in TIE_CELLS:
            if bit not in self.ties:
                self.ties[bit] = f"tie_{'high' if bit == '1' else 'low'}"
                self.used.add(self.ties[bit])
            return self.ties[bit]
        raise NetlistError(f"undefined constant {bit!r} in the netlist")


def convert(module, top, cell_pins, subckt_name, wire_cap=None, source=""):
    namer = Namer(module)
    ports = list(module["ports"].items())
    lines = []
    instances = []

    for cell_name, cell in module["cells"].items():
        cell_type = cell.get("type", "")
        if cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_name} has type {cell_type!r}, not a kit cell")
        connections = cell.get("connections", {})
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {cell_name} is not one bit")
                nodes.append(namer.net(bits[0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output" \
                    and pin.startswith("Q"):
                nodes.append(f"{spice_name(cell_name)}_{pin.lower()}_open")
            else:
                raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) is unconnected")
        unknown = set(connections) - set(cell_pins[cell_type])
        if unknown:
            raise NetlistError(f"{cell_name} connects pins {sorted(unknown)} "
                               f"that {cell_type} does not have")
        instances.append((cell_type, nodes))

    for bit, net in sorted(namer.ties.items()):
        cell_type, _ = TIE_CELLS[bit]
        pins = cell_pins[cell_type]
        nodes = [SUPPLY_PINS.get(pin, net) for pin in pins]
        instances.append((cell_type, nodes))

    buffers = []
    for name, port in ports:
        if port.get("direction") != "output":
            continue
        cell_type = OUTPUT_BUFFERS.get(name, DEFAULT_BUFFER)
        driven = namer.net(port["bits"][0])
        pins = cell_pins[cell_type]
        nodes = [SUPPLY_PINS.get(pin, driven if pin == "A" else spice_name(name)) for pin in pins]
        buffers.append((cell_type, nodes, name))

    port_names = [spice_name(name) for name, _ in ports] + list(SUPPLY_PINS.values())
    lines.append(f"* Generated by scripts/netlist_to_spice.py from {source}, module {top}")
    lines.append(f".subckt {subckt_name} {' '.join(port_names)}")
    lines.append("")
    lines.append("* synthesised cells")
    for index, (cell_type, nodes) in enumerate(instances):
        lines.append(f"X{index} {' '.join(nodes)} {cell_type}")
    lines.append("")
    lines.append("* output buffers")
    for cell_type, nodes, name in buffers:
        lines.append(f"Xbuffer_{spice_name(name)} {' '.join(nodes)} {cell_type}")

    if wire_cap:
        nets = ({node for _, nodes in instances for node in nodes}
                | {node for _, nodes, _ in buffers for node in nodes})
        nets = sorted(nets - set(SUPPLY_PINS.values()))
        nets = [net for net in nets if not net.endswith("_open")]
        lines.append("")
        lines.append("* estimated wire loads")
        for net in nets:
            lines.append(f"XC_wire_{net} {net} vss cparasitic c={wire_cap}")

    lines.append("")
    lines.append(f".ends {subckt_name}")
    return "\n".join(lines) + "\n", len(instances), len(buffers)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="kit standard cell SPICE netlist")
    parser.add_argument("--top", help="module to convert, by default the top one")
    parser.add_argument("--name", default="sequencer_core", help="subcircuit name")
    parser.add_argument("--wire-cap", default="1f", help="wire load on every net, 0 for none")
    args = parser.parse_args(argv)

    try:
        cell_pins = read_cell_pins(args.cells)
        top, module = read_module(args.netlist, args.top)
        wire_cap = None if args.wire_cap in ("0", "") else args.wire_cap
        text, cells, buffers = convert(module, top, cell_pins, args.name, wire_cap,
                                       source=Path(args.netlist).name)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"cells = {cells}")
    print(f"output_buffers = {buffers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
