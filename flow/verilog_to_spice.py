#!/usr/bin/env python3
"""Write a Yosys gate netlist as a SPICE subcircuit in the kit's cell port order."""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)$", re.S)
INSTANCE = re.compile(r"^([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)(?:\s*\[(\d+)\])?$")


class NetlistError(Exception):
    """A netlist or cell library that cannot be written as SPICE."""


def read_cell_ports(text):
    """Port lists and bodies of every .subckt in a SPICE library, by cell name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"cell library: .subckt without a name: {line!r}")
            current = words[1]
            cells[current] = {"ports": words[2:], "body": [line]}
        elif current is not None:
            cells[current]["body"].append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise NetlistError(f"cell library: {current} has no .ends")
    if not cells:
        raise NetlistError("cell library holds no .subckt")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_netlist(text):
    """Module name, ordered port bits, direction of each and cell instances."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    name, header, body = modules[0]
    header_ports = [port.strip() for port in header.split(",") if port.strip()]

    widths, directions, instances = {}, {}, []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for item in names.split(","):
                item = item.strip()
                if not NET.match(item):
                    raise NetlistError(f"cannot read declaration {statement!r}")
                bits = [None] if msb is None else _range(int(msb), int(lsb))
                if kind != "wire":
                    directions[item] = kind
                widths.setdefault(item, bits)
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"assign statements are not written as SPICE: {statement!r}")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"cannot read statement {statement!r}")
        cell, label, connections = instance.groups()
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            if pin in pins:
                raise NetlistError(f"{label}: pin {pin} connected twice")
            pins[pin] = _net(net, label)
        if not re.fullmatch(r"\s*@(\s*,\s*@)*\s*", CONNECTION.sub("@", connections)):
            raise NetlistError(f"{label}: cannot read connections {connections!r}")
        instances.append((cell, label, pins))

    port_bits = []
    for port in header_ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        port_bits += [(port, bit) for bit in widths[port]]
    return name, port_bits, instances


def _range(msb, lsb):
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def _net(text, label):
    match = NET.match(text)
    if not match:
        raise NetlistError(f"{label}: cannot connect {text!r} (constants need tie cells)")
    base, bit = match.groups()
    return (base, None if bit is None else int(bit))


def spice_port_name(base, bit):
    return base.upper() + ("" if bit is None else str(bit))


def to_spice(netlist_text, cell_text, ports=None, with_cells=False, source="netlist", library="library"):
    """SPICE text of the netlist, instances in the library's port order."""
    cells = read_cell_ports(cell_text)
    name, port_bits, instances = parse_netlist(netlist_text)

    names = {bit: spice_port_name(*bit) for bit in port_bits}
    if len(set(names.values())) != len(names):
        raise NetlistError("two port bits share one SPICE name")
    if ports is None:
        order = [names[bit] for bit in port_bits]
    else:
        order = list(ports)
        if sorted(order) != sorted(names.values()):
            missing = sorted(set(names.values()) - set(order))
            extra = sorted(set(order) - set(names.values()))
            raise NetlistError(f"port list differs from the netlist: missing {missing}, extra {extra}")
    if set(order) & set(SUPPLIES):
        raise NetlistError("the netlist must not name a supply as a port")

    internal = {}

    def node(net):
        if net in names:
            return names[net]
        if net not in internal:
            internal[net] = f"n{len(internal) + 1}"
        return internal[net]

    lines = [
        f"* Generated by flow/verilog_to_spice.py from {source} with the port order of {library}. Do not edit.",
        f".subckt {name} {' '.join(order + list(SUPPLIES))}",
    ]
    used = []
    labels = set()
    for cell, label, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{label}: cell {cell} is not in the library")
        signal_ports = [port for port in cells[cell]["ports"] if port not in SUPPLIES]
        if sorted(signal_ports) != sorted(pins):
            raise NetlistError(
                f"{label}: pins {sorted(pins)} do not match {cell} ports {sorted(signal_ports)}")
        instance = "X" + re.sub(r"\W", "_", label.lstrip("\\"))
        if instance in labels:
            raise NetlistError(f"{label}: instance name {instance} is not unique")
        labels.add(instance)
        connected = [port if port in SUPPLIES else node(pins[port]) for port in cells[cell]["ports"]]
        lines.append(f"{instance} {' '.join(connected)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {name}")
    if with_cells:
        for cell in used:
            lines += [""] + cells[cell]["body"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("library", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--ports", help="subcircuit port order, space-separated, without VDD VSS")
    parser.add_argument("--cells", action="store_true", help="append the used cells' subcircuits")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        with open(args.library) as handle:
            library = handle.read()
        text = to_spice(netlist, library, args.ports.split() if args.ports else None, args.cells,
                        source=args.netlist, library=args.library.rsplit("/", 1)[-1])
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
