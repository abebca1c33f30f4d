#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class NetlistError(Exception):
    pass


# KIT PORT ORDER
def read_kit_ports(path):
    """Map each .subckt name in a SPICE file to its ports, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit netlist {path}: {error.strerror}") from None

    # Join continuation lines before looking for .subckt.
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"the kit netlist {path} has no .subckt lines")
    return ports


# YOSYS NETLIST
def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the Yosys netlist {path}: {error.strerror}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(
            f"{path} is not valid JSON (line {error.lineno}, column {error.colno}: {error.msg})"
        ) from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist: it has no 'modules' object")
    return design


def pick_module(design, path, top):
    modules = design["modules"]
    if top is not None:
        if top not in modules:
            raise NetlistError(f"{path} has no module named {top}")
        return top, modules[top]

    def attribute(module, name):
        value = module.get("attributes", {}).get(name, "0")
        return str(value).strip("0") != ""

    tops = [name for name, module in modules.items() if attribute(module, "top")]
    if not tops:
        tops = [name for name, module in modules.items()
                if not attribute(module, "blackbox") and module.get("cells")]
    if len(tops) != 1:
        raise NetlistError(f"{path}: give --top, the top module is not clear ({', '.join(tops) or 'none'})")
    return tops[0], modules[tops[0]]


def check_module(name, module, path):
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {name} has no '{key}' object")


# NET NAMES
def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_").lower()
    return name or "net"


def bit_names(module, power, ground):
    """Name every bit: ports by their own names, other nets by their public names."""
    names = {}
    used = {power, ground}
    port_bits = {}

    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(
                    f"port {port} is tied to the constant {bit!r}; insert a tie cell or buffer in synthesis"
                )
            name = spice_name(port) if len(bits) == 1 else f"{spice_name(port)}_{index}"
            if bit in port_bits:
                raise NetlistError(
                    f"ports {port_bits[bit]} and {port} share one net; insert a buffer in synthesis"
                )
            if name in used:
                raise NetlistError(f"port {port} clashes with another port or a supply name ({name})")
            port_bits[bit] = port
            names[bit] = name
            used.add(name)

    # Public names before Yosys's own, and shorter before longer.
    nets = sorted(module["netnames"].items(),
                  key=lambda item: (bool(item[1].get("hide_name")), len(item[0]), item[0]))
    for net, info in nets:
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name"):
                base = f"n{bit}"
            else:
                base = spice_name(net) if len(bits) == 1 else f"{spice_name(net)}_{index}"
            name = base
            suffix = 1
            while name in used:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            used.add(name)
    return names, port_bits


# CELL INSTANCES
def cell_line(index, instance, cell, kit, names, power, ground):
    kind = cell.get("type")
    if kind not in kit:
        raise NetlistError(f"cell {instance} is of type {kind}, which the kit netlist does not define")
    kit_ports = kit[kind]
    connections = cell.get("connections", {})
    directions = cell.get("port_directions", {})

    for pin in connections:
        if pin not in kit_ports:
            raise NetlistError(
                f"pin {pin} of cell {instance} ({kind}) is not in the kit's port list: {' '.join(kit_ports)}"
            )

    nodes = []
    for port in kit_ports:
        if port in POWER_PINS:
            nodes.append(power if POWER_PINS[port] == "power" else ground)
            continue
        bits = connections.get(port)
        if bits is None:
            if directions.get(port) == "output":
                nodes.append(f"nc_{index}_{port.lower()}")
                continue
            raise NetlistError(f"pin {port} of cell {instance} ({kind}) is not connected")
        if len(bits) != 1:
            raise NetlistError(f"pin {port} of cell {instance} ({kind}) has {len(bits)} bits, not one")
        bit = bits[0]
        if bit == "0":
            nodes.append(ground)
        elif bit == "1":
            nodes.append(power)
        elif isinstance(bit, int) and bit in names:
            nodes.append(names[bit])
        else:
            raise NetlistError(f"pin {port} of cell {instance} ({kind}) is driven by {bit!r}; run setundef first")
    return f"x{index} {' '.join(nodes)} {kind}"


def write_spice(json_path, kit_path, top=None, port_order=None, power="vdd", ground="vss"):
    design = read_json(json_path)
    kit = read_kit_ports(kit_path)
    name, module = pick_module(design, json_path, top)
    check_module(name, module, json_path)
    names, port_bits = bit_names(module, power, ground)

    ports = [names[bit] for bit in port_bits]
    if port_order:
        order = [spice_name(port) for port in port_order]
        if sorted(order) != sorted(ports):
            raise NetlistError(
                f"--ports {' '.join(order)} does not match the ports of {name}: {' '.join(ports)}"
            )
        ports = order

    lines = [
        f"* Generated by scripts/cells_netlist.py from {json_path}. Do not edit.",
        f".subckt {name} {' '.join(ports + [power, ground])}",
    ]
    for index, (instance, cell) in enumerate(module["cells"].items(), start=1):
        lines.append(cell_line(index, instance, cell, kit, names, power, ground))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a SPICE subcircuit of kit standard cells from a Yosys JSON netlist, "
                    "with each cell's ports in the order of the kit's own .subckt line.")
    parser.add_argument("--json", required=True, help="Yosys write_json netlist")
    parser.add_argument("--kit", required=True, help="kit SPICE netlist with the cells' .subckt lines")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--ports", help="subcircuit port order, space separated (default: as in the JSON)")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        text = write_spice(args.json, args.kit, args.top,
                           args.ports.split() if args.ports else None, args.power, args.ground)
    except NetlistError as error:
        print(f"cells_netlist: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
