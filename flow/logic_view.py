#!/usr/bin/env python3
"""Write a Yosys gate netlist as XSPICE digital gates, one group for each kit cell, from the cells' Liberty."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from flow.verilog_to_spice import NetlistError, parse_netlist, spice_port_name, strip_comments  # noqa: E402

# Delays are read from the Liberty tables at the fastest input slew and at
# this load, about a 20 fF wire and a few gate inputs.
LOAD_PF = 0.02

# XSPICE rejects a delay under 1 ps. Gates inside a cell get it, so that the
# cell's own delay sits on its output gate.
INNER_DELAY = 1e-12
BRIDGE_DELAY = 1e-12

# ngspice's own default
TRTOL = 7

TIMING_KEYS = ("rise", "fall", "rise_edge", "fall_edge", "pull_up", "pull_down")

# A channel that holds a rail is in deep triode, where its resistance is well
# under the switching resistance that the delays give. The shares are
# sg13g2_inv_1's at tt, its output's DC resistance at each rail (971 and
# 1715 ohm) over the resistance from its delay tables (3.37 and 4.14 kohm).
RAIL_SHARE = {"pull_up": 0.41, "pull_down": 0.29}
TIE_OHM = 1e3

TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[(){};:,]|[^\s(){};:,"\\]+|\S', re.S)


class LibertyError(Exception):
    """A Liberty file or function that cannot be read."""


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.groups = {}, []

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text):
    for match in TOKEN.finditer(text):
        token = match.group()
        if token.startswith("/*") or token == "\\\n":
            continue
        if token == "\\":
            raise LibertyError("stray backslash")
        yield token


def read_liberty(text):
    """The library group of a Liberty file, with its nested groups and attributes."""
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("unexpected end of file")
        token = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r} at token {position}")
        position += 1
        return token

    def current():
        if position >= len(tokens):
            raise LibertyError("unexpected end of file")
        return tokens[position]

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def group_body(group):
        while True:
            name = take()
            if name == "}":
                return group
            following = take()
            if following == ":":
                words = []
                while current() != ";":
                    if current() in ("{", "}", "(", ")"):
                        raise LibertyError(f"attribute {name} has no ';' before {current()!r}")
                    words.append(value(take()))
                take(";")
                group.attributes[name] = " ".join(words)
            elif following == "(":
                args = []
                while current() != ")":
                    token = take()
                    if token != ",":
                        args.append(value(token))
                take(")")
                if position < len(tokens) and tokens[position] == "{":
                    take("{")
                    group.groups.append(group_body(Group(name, args)))
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        take(";")
                    group.attributes.setdefault(name, args)
            else:
                raise LibertyError(f"cannot read {name!r} {following!r} at token {position}")

    kind = take()
    take("(")
    args = []
    while current() != ")":
        token = take()
        if token != ",":
            args.append(value(token))
    take(")")
    take("{")
    library = group_body(Group(kind, args))
    if kind != "library":
        raise LibertyError(f"file holds a {kind} group, not a library")
    return library


def parse_function(text):
    """Expression tree of a Liberty function: ('var', name), ('const', 0 or 1), ('not', x),
    ('and' | 'or' | 'xor', [x, ...])."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'*&+|^()]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise LibertyError(f"function {text!r} ends early")
        if token == "!":
            take()
            node = ("not", primary())
        elif token == "(":
            take()
            node = either()
            if take() != ")":
                raise LibertyError(f"function {text!r}: unbalanced parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(take()))
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            node = ("var", take())
        else:
            raise LibertyError(f"function {text!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def chain(kind, operand, operators, juxtaposed=False):
        terms = [operand()]
        while True:
            token = peek()
            if token in operators:
                take()
            elif not (juxtaposed and token is not None and token not in ")+|^*&'"):
                break
            terms.append(operand())
        return terms[0] if len(terms) == 1 else (kind, terms)

    def exclusive():
        return chain("xor", primary, ("^",))

    def both():
        return chain("and", exclusive, ("*", "&"), juxtaposed=True)

    def either():
        return chain("or", both, ("+", "|"))

    if not tokens:
        raise LibertyError("empty function")
    tree = either()
    if position != len(tokens):
        raise LibertyError(f"function {text!r}: cannot read from {tokens[position]!r}")
    return _flatten(tree)


def _flatten(node):
    kind = node[0]
    if kind == "not":
        inner = _flatten(node[1])
        return inner[1] if inner[0] == "not" else ("not", inner)
    if kind in ("and", "or", "xor"):
        terms = []
        for term in map(_flatten, node[1]):
            terms += term[1] if term[0] == kind else [term]
        return (kind, terms)
    return node


def _table_value(group, load):
    """A timing table at its first slew index, interpolated along the load index."""
    rows = group.attributes.get("values")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{group.kind} has no values")
    try:
        first = [float(number) for number in rows[0].split(",")]
        loads = group.attributes.get("index_2")
        loads = [float(number) for number in loads[0].split(",")] if loads else None
    except (ValueError, TypeError, IndexError):
        raise LibertyError(f"{group.kind}: cannot read its table") from None
    if loads is None or len(first) == 1:
        return first[0]
    if len(loads) != len(first):
        raise LibertyError(f"{group.kind}: {len(first)} values for {len(loads)} loads")
    if load <= loads[0]:
        return first[0]
    for index in range(1, len(loads)):
        if load <= loads[index]:
            share = (load - loads[index - 1]) / (loads[index] - loads[index - 1])
            return first[index - 1] + share * (first[index] - first[index - 1])
    return first[-1]


def _table_slope(group):
    """A timing table's rise with load over its first two loads, at its first slew index."""
    rows = group.attributes.get("values")
    loads = group.attributes.get("index_2")
    try:
        first = [float(number) for number in rows[0].split(",")]
        loads = [float(number) for number in loads[0].split(",")]
    except (ValueError, TypeError, IndexError, AttributeError):
        raise LibertyError(f"{group.kind}: no load index to take a drive resistance from") from None
    if len(first) < 2 or len(loads) < 2 or loads[1] <= loads[0] or first[1] <= first[0]:
        raise LibertyError(f"{group.kind}: its delay does not rise with load")
    return (first[1] - first[0]) / (loads[1] - loads[0])


def read_cells(library, load=LOAD_PF):
    """Each combinational cell's inputs, and for each output its function tree and
    its delays and edges in seconds (the worst arc's, at the given load)."""
    scale = {"1ns": 1e-9, "1ps": 1e-12}.get(library.attributes.get("time_unit", "1ns"))
    if scale is None:
        raise LibertyError(f"time unit {library.attributes['time_unit']!r} is not known")
    unit = library.attributes.get("capacitive_load_unit", ["1", "pf"])
    try:
        farad = float(unit[0]) * {"pf": 1e-12, "ff": 1e-15}[unit[1].lower()]
    except (ValueError, KeyError, IndexError, TypeError):
        raise LibertyError(f"capacitive load unit {unit!r} is not known") from None
    # Liberty's transitions span its slew thresholds, a bridge's edges the whole swing
    spans = {}
    for edge in ("rise", "fall"):
        lower = float(library.attributes.get(f"slew_lower_threshold_pct_{edge}", 20))
        upper = float(library.attributes.get(f"slew_upper_threshold_pct_{edge}", 80))
        if not 0 <= lower < upper <= 100:
            raise LibertyError(f"slew thresholds {lower} and {upper} % of a {edge} cannot be read")
        spans[f"{edge}_edge"] = (upper - lower) / 100
    cells = {}
    for cell in library.find("cell"):
        name = cell.args[0]
        inputs, outputs, reason = [], {}, None
        if cell.find("ff") or cell.find("latch") or cell.find("statetable"):
            reason = "it holds state"
        for pin in cell.find("pin"):
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs.append(pin.args[0])
            elif direction == "output":
                if "three_state" in pin.attributes:
                    reason = "its output can be three-state"
                function = pin.attributes.get("function")
                if function is None:
                    reason = reason or f"pin {pin.args[0]} has no function"
                    continue
                timing = {}
                for arc in pin.find("timing"):
                    for key, table in (("rise", "cell_rise"), ("fall", "cell_fall"),
                                       ("rise_edge", "rise_transition"), ("fall_edge", "fall_transition")):
                        for group in arc.find(table):
                            timing[key] = max(timing.get(key, 0.0), _table_value(group, load) * scale)
                    # an RC's 50 % delay is R C ln 2
                    for key, table in (("pull_up", "cell_rise"), ("pull_down", "cell_fall")):
                        for group in arc.find(table):
                            ohm = _table_slope(group) * scale / farad / math.log(2)
                            timing[key] = max(timing.get(key, 0.0), ohm)
                for key, span in spans.items():
                    if key in timing:
                        timing[key] /= span
                outputs[pin.args[0]] = {"function": function, "timing": timing}
            elif direction == "inout":
                reason = "it has an inout pin"
        cells[name] = {"inputs": inputs, "outputs": outputs, "reason": reason}
    if not cells:
        raise LibertyError("library holds no cell")
    return cells


GATES = {"and": "d_and", "or": "d_or", "xor": "d_xor"}
INVERTED = {"and": "d_nand", "or": "d_nor", "xor": "d_xnor"}


def _gates(tree, pins, output, label, fresh):
    """Gates (model kind, input nodes, output node, inner) that make output from tree."""
    gates = []

    def operand(node):
        if node[0] == "var":
            return pins[node[1]]
        if node[0] == "not" and node[1][0] == "var":
            return "~" + pins[node[1][1]]
        net = fresh()
        build(node, net, True)
        return net

    def build(node, net, inner):
        kind = node[0]
        if kind == "const":
            gates.append(("d_pullup" if node[1] else "d_pulldown", [], net, inner))
        elif kind == "var":
            gates.append(("d_buffer", [pins[node[1]]], net, inner))
        elif kind == "not" and node[1][0] == "var":
            gates.append(("d_inverter", [pins[node[1][1]]], net, inner))
        elif kind == "not" and node[1][0] in INVERTED:
            gates.append((INVERTED[node[1][0]], [operand(term) for term in node[1][1]], net, inner))
        elif kind in GATES:
            gates.append((GATES[kind], [operand(term) for term in node[1]], net, inner))
        else:
            raise NetlistError(f"{label}: cannot map {node!r}")

    for name in _variables(tree):
        if name not in pins:
            raise NetlistError(f"{label}: function names pin {name}, which is not connected")
    build(tree, output, False)
    return gates


def _variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "not":
        return _variables(tree[1])
    return set().union(*map(_variables, tree[1]))


def _seconds(value):
    return f"{value * 1e12:.1f}p"


def to_logic(netlist_text, cells, ports=None, source="netlist", library="library"):
    """SPICE text of the netlist as XSPICE gates, with bridges at its ports."""
    name, port_bits, instances = parse_netlist(netlist_text)
    names = {bit: spice_port_name(*bit) for bit in port_bits}
    if len(set(names.values())) != len(names):
        raise NetlistError("two port bits share one SPICE name")
    order = [names[bit] for bit in port_bits] if ports is None else list(ports)
    if sorted(order) != sorted(names.values()):
        missing = sorted(set(names.values()) - set(order))
        extra = sorted(set(order) - set(names.values()))
        raise NetlistError(f"port list differs from the netlist: missing {missing}, extra {extra}")

    directions = _port_directions(strip_comments(netlist_text))
    digital, wires = {}, []

    def node(net):
        if net not in digital:
            if net in names:
                digital[net] = f"d_{names[net]}"
            else:
                wires.append(net)
                digital[net] = f"n{len(wires)}"
        return digital[net]

    inner_count = 0

    def fresh():
        nonlocal inner_count
        inner_count += 1
        return f"i{inner_count}"

    gate_lines, models, driver = [], {}, {}
    for cell, label, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{label}: cell {cell} is not in the Liberty")
        entry = cells[cell]
        if entry["reason"]:
            raise NetlistError(f"{label}: cell {cell} cannot be mapped, because {entry['reason']}")
        expected = set(entry["inputs"]) | set(entry["outputs"])
        if set(pins) != expected:
            raise NetlistError(f"{label}: pins {sorted(pins)} do not match {cell} pins {sorted(expected)}")
        inputs = {pin: node(pins[pin]) for pin in entry["inputs"]}
        instance = re.sub(r"\W", "_", label.lstrip("\\"))
        for pin, output in entry["outputs"].items():
            try:
                tree = parse_function(output["function"])
            except LibertyError as error:
                raise NetlistError(f"{label}: {cell} pin {pin}: {error}") from None
            net = node(pins[pin])
            if net in driver:
                raise NetlistError(f"{label}: net {net} is also driven by {driver[net][0]}")
            timing = output["timing"]
            if _variables(tree):
                lacking = [key for key in TIMING_KEYS if key not in timing]
                if lacking:
                    raise NetlistError(f"{label}: {cell} pin {pin} has no {', '.join(lacking)} in the Liberty")
            else:
                timing = {**dict.fromkeys(TIMING_KEYS, BRIDGE_DELAY), "pull_up": TIE_OHM, "pull_down": TIE_OHM}
            driver[net] = (label, cell if len(entry["outputs"]) == 1 else f"{cell}_{pin}", timing)
            suffix = f"_{pin}" if len(entry["outputs"]) > 1 else ""
            for index, (kind, nodes, out, inner) in enumerate(_gates(tree, inputs, net, label, fresh)):
                if inner:
                    model = _model(models, f"logic_inner_{kind[2:]}", kind, (INNER_DELAY, INNER_DELAY))
                else:
                    delays = (max(timing["rise"], INNER_DELAY), max(timing["fall"], INNER_DELAY))
                    model = _model(models, f"logic_{driver[net][1]}", kind, delays)
                if kind in ("d_pullup", "d_pulldown"):
                    connection = ""
                elif kind in ("d_inverter", "d_buffer"):
                    connection = nodes[0] + " "
                else:
                    connection = f"[{' '.join(nodes)}] "
                gate_lines.append(f"A{instance}{suffix}_{index} {connection}{out} {model}")

    input_bits = [bit for bit in port_bits if directions[bit[0]] == "input"]
    output_bits = [bit for bit in port_bits if directions[bit[0]] == "output"]
    for bit in input_bits:
        if node(bit) in driver:
            raise NetlistError(f"input {names[bit]} is driven by {driver[node(bit)][0]}")
    for bit in output_bits:
        if node(bit) not in driver:
            raise NetlistError(f"output {names[bit]} has no driver")

    lines = [
        f"* Generated by flow/logic_view.py from {source} with the functions and timing of {library}. "
        "Do not edit.",
        f".subckt {name} {' '.join(order)} VDD VSS",
    ]
    if input_bits:
        lines += [
            "",
            "* inputs at half the supply",
            f"Ain [{' '.join(names[bit] for bit in input_bits)}] "
            f"[{' '.join(node(bit) for bit in input_bits)}] logic_in",
            f".model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
            f"rise_delay={_seconds(BRIDGE_DELAY)} fall_delay={_seconds(BRIDGE_DELAY)})",
        ]
    lines += ["", "* cells"] + gate_lines + list(models.values())

    # A driving cell holds its node through its channel, not from an ideal
    # source, so a node that a switch's gate couples to RF is not an AC ground.
    # The channel is the mean of the cell's pull-up and pull-down resistances
    # at the rail.
    lines += ["", "* outputs at the rails, with their driving cell's edges and resistance"]
    bridges = {}
    for bit in output_bits:
        _, driving, timing = driver[node(bit)]
        model = f"logic_out_{driving}"
        if model not in bridges:
            edges = (max(timing["rise_edge"], BRIDGE_DELAY), max(timing["fall_edge"], BRIDGE_DELAY))
            bridges[model] = (f".model {model} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                              f"t_rise={_seconds(edges[0])} t_fall={_seconds(edges[1])})")
        ohm = (RAIL_SHARE["pull_up"] * timing["pull_up"] + RAIL_SHARE["pull_down"] * timing["pull_down"]) / 2
        lines.append(f"Aout_{names[bit]} [{node(bit)}] [o_{names[bit]}] {model}")
        lines.append(f"Rout_{names[bit]} o_{names[bit]} {names[bit]} {ohm:.0f}")
    lines += list(bridges.values())
    lines.append(f".ends {name}")

    # Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
    # circuit, which shortens the analog steps of every deck. These gates only
    # hold a mode, so the default is kept.
    lines += ["", ".control", f"set xtrtol={TRTOL}", ".endc"]
    return "\n".join(lines) + "\n"


def _model(models, name, kind, delays):
    if kind in ("d_pullup", "d_pulldown"):
        name, line = f"logic_{kind[2:]}", f".model logic_{kind[2:]} {kind}"
    else:
        line = f".model {name} {kind}(rise_delay={_seconds(delays[0])} fall_delay={_seconds(delays[1])})"
    if models.setdefault(name, line) != line:
        raise NetlistError(f"model {name} is wanted with two settings")
    return name


def _port_directions(netlist_text):
    directions = {}
    for kind, names in re.findall(r"\b(input|output|inout)\s+(?:\[\d+:\d+\]\s+)?([^;]+);", netlist_text):
        for name in names.split(","):
            directions[name.strip()] = kind
    if "inout" in directions.values():
        raise NetlistError("inout ports cannot be bridged")
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("liberty", help="the kit's standard-cell Liberty")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--ports", help="subcircuit port order, space-separated, without VDD VSS")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        with open(args.liberty) as handle:
            cells = read_cells(read_liberty(handle.read()))
        text = to_logic(netlist, cells, args.ports.split() if args.ports else None,
                        source=args.netlist, library=args.liberty.rsplit("/", 1)[-1])
    except (OSError, NetlistError, LibertyError) as error:
        print(f"logic_view: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
