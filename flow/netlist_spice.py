#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = "VDD"
GROUND = "VSS"
RAILS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
CONSTANTS = {"0": GROUND, "1": SUPPLY}


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {what} {path}: {error}")


def kit_subcircuits(path):
    text = read_text(path, "kit netlist")

    # join continuation lines before looking for .subckt cards
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return ports


def top_module(design, top):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError("the Yosys JSON has no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"can't tell the top module, found {len(tops)} marked top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in the Yosys JSON")
    return top, modules[top]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


class NetNames:
    def __init__(self):
        self.by_bit = {}
        self.taken = {SUPPLY.lower(), GROUND.lower()}

    def claim(self, bit, name):
        if name.lower() in self.taken:
            name = f"{name}_n{bit}"
        self.taken.add(name.lower())
        self.by_bit[bit] = name

    def name(self, bit):
        if bit not in self.by_bit:
            self.claim(bit, f"n{bit}")
        return self.by_bit[bit]


def name_nets(module, port_order):
    ports = module.get("ports", {})
    nets = NetNames()
    owner = {}

    # top-level ports, one bit each and never sharing a net
    for port in port_order:
        bits = ports[port].get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits, only single-bit ports are supported")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit!r} and can't be connected")
        if bit in owner:
            raise NetlistError(f"ports {owner[bit]} and {port} share one net and can't both be connected")
        if port.lower() in nets.taken:
            raise NetlistError(f"port {port} clashes with a supply name or another port")
        owner[bit] = port
        nets.taken.add(port.lower())
        nets.by_bit[bit] = port

    # public single-bit names, then bits of public vectors, and hidden nets get n<bit> on first use
    public = [(name, net.get("bits", [])) for name, net in module.get("netnames", {}).items()
              if not net.get("hide_name", 0)]
    for name, bits in sorted(public, key=lambda item: len(item[1]) != 1):
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in nets.by_bit:
                nets.claim(bit, spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{index}")
    return nets


def connect(module, kit, port_order):
    nets = name_nets(module, port_order)
    ports = module.get("ports", {})
    inputs = {ports[port]["bits"][0] for port in port_order if ports[port].get("direction") == "input"}
    outputs = {ports[port]["bits"][0]: port for port in port_order if ports[port].get("direction") != "input"}

    cards = []
    driven = set()
    loads = {}
    taken = set()
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        cell_type = cell.get("type", "")
        if cell_type not in kit:
            raise NetlistError(f"cell {cell_name} of type {cell_type!r} is not in the kit netlist")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})

        extra = sorted(set(connections) - set(kit[cell_type]))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pins {', '.join(extra)} that the kit cell lacks")

        nodes = []
        for pin in kit[cell_type]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, int):
                nodes.append(nets.name(bit))
                if directions.get(pin) == "output":
                    driven.add(bit)
                else:
                    loads.setdefault(bit, f"pin {pin} of cell {cell_name}")
            elif bit in CONSTANTS:
                nodes.append(CONSTANTS[bit])
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is tied to {bit!r}")

        instance = f"x{spice_name(cell_name)}" if not cell.get("hide_name", 0) else f"x{number}"
        if instance.lower() in taken:
            instance = f"{instance}_{number}"
        taken.add(instance.lower())
        cards.append(" ".join([instance, *nodes, cell_type]))

    # every load needs a driver, and every output port needs a cell behind it
    for bit, load in loads.items():
        if bit not in driven and bit not in inputs:
            raise NetlistError(f"net {nets.name(bit)} at {load} has no driver")
    for bit, port in outputs.items():
        if bit not in driven:
            raise NetlistError(f"output port {port} is not driven by any cell")
    return cards


def write_spice(json_path, kit_path, output_path, top=None, port_order=None):
    try:
        design = json.loads(read_text(json_path, "Yosys JSON"))
    except json.JSONDecodeError as error:
        raise NetlistError(f"can't parse Yosys JSON {json_path}: {error}")
    kit = kit_subcircuits(kit_path)
    top, module = top_module(design, top)

    ports = module.get("ports", {})
    if port_order is None:
        port_order = list(ports)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"port list {' '.join(port_order)} does not match the ports of {top}: {' '.join(ports)}")

    cards = connect(module, kit, port_order)
    lines = [
        f"* generated by flow/netlist_spice.py from the Yosys netlist {Path(json_path).name}",
        f".subckt {top} {' '.join(port_order)} {SUPPLY} {GROUND}",
        *cards,
        f".ends {top}",
    ]
    Path(output_path).parent.mkdir(parents=True, exist_ok=True)
    Path(output_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist of kit cells to a SPICE subcircuit")
    parser.add_argument("json", help="netlist written by write_json")
    parser.add_argument("kit", help="kit SPICE netlist holding each cell's .subckt")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--ports", help="port order of the .subckt line, blank separated")
    args = parser.parse_args(argv)

    try:
        write_spice(args.json, args.kit, args.output, args.top,
                    args.ports.split() if args.ports else None)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        Path(args.output).unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
