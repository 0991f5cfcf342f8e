#!/usr/bin/env python3
"""Merge the fingers of an extracted MOS netlist back into the schematic's unit instances.

Magic writes every gate finger as a device of its own, which leaves the core
with over 2,000 transistors and makes each transient about seven times slower.
The fingers of one unit are parallel, so each group of parallel fingers is
split into the schematic's units and written as one device a unit, with the
group's drain and source areas shared out by finger count. Every other line
(capacitors, resistors, MIMs) passes through unchanged, and nothing is merged
that the schematic does not hold as the same units: a group whose finger count
differs from the schematic's stops the script.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    """An extracted or schematic netlist that cannot be merged safely."""


def spice_lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def si_value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2)
    for unit in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(unit):
            return float(match.group(1)) * scale[unit]
    if suffix:
        raise MergeError(f"unknown scale in {text}")
    return float(match.group(1))


def split_device(line):
    """(name, nodes, model, params) of an X line whose params are name=value."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if len(words) < 3:
        raise MergeError(f"device line too short: {line}")
    return words[0], words[1:-1], words[-1], params


def read_subcircuits(paths):
    """Every .subckt of the schematic files: name -> (ports, device lines)."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in spice_lines(Path(path).read_text()):
            lower = line.lower()
            if lower.startswith(".subckt"):
                words = line.split()
                current = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif lower.startswith(".ends"):
                current = None
            elif current is not None and lower.startswith("x"):
                subcircuits[current][1].append(line)
    if not subcircuits:
        raise MergeError("no subcircuit in the schematic files")
    return subcircuits


def schematic_units(subcircuits, top):
    """Flattened MOS units of the top cell: (model, nets, finger width, l) -> finger counts.

    Inner nets are named as in the extracted netlist, instance and net joined
    by an underscore (XIF1I's sp is xif1i_sp).
    """
    if top not in subcircuits:
        raise MergeError(f"schematic has no subcircuit {top}")
    units = defaultdict(list)

    def walk(cell, nets, prefix):
        ports, devices = subcircuits[cell]
        if len(nets) != len(ports):
            raise MergeError(f"{cell} is instanced with {len(nets)} nets for {len(ports)} ports")
        binding = {port.lower(): net for port, net in zip(ports, nets)}

        def net_of(name):
            return binding.get(name.lower(), f"{prefix}{name}".lower() if prefix else name)

        for line in devices:
            name, nodes, model, params = split_device(line)
            model = model.lower()
            if model in MOS_MODELS:
                if "m" in params:
                    raise MergeError(f"{name} in {cell} uses m, which hides its units")
                fingers = int(round(si_value(params.get("ng", "1"))))
                width = si_value(params["w"]) / fingers
                drain, gate, source, bulk = (net_of(node) for node in nodes[:4])
                units[group_key(model, drain, gate, source, bulk, width,
                                si_value(params["l"]))].append(fingers)
            elif model in subcircuits:
                walk(model, [net_of(node) for node in nodes], f"{prefix}{name.lower()}_")

    ports, _ = subcircuits[top]
    walk(top, list(ports), "")
    return units


def group_key(model, drain, gate, source, bulk, finger_width, length):
    """Fingers that may merge: same model, nets (drain and source either way) and size."""
    channel = tuple(sorted((drain.lower(), source.lower())))
    return (model, channel, gate.lower(), bulk.lower(), round(finger_width * 1e9),
            round(length * 1e9))


def merge(extracted_text, units):
    """The extracted netlist with each group's fingers written as the schematic's units."""
    groups = defaultdict(list)
    spelling = {}
    output, first_mos = [], None
    for line in spice_lines(extracted_text):
        words = line.split()
        if (line[0] in "Xx" and len(words) > 5 and words[5].lower() in MOS_MODELS):
            name, nodes, model, params = split_device(line)
            if "m" in params or "ng" in params and si_value(params["ng"]) != 1:
                raise MergeError(f"{name}: expected one finger a device")
            drain, gate, source, bulk = nodes
            spelling.update((node.lower(), node) for node in nodes)
            key = group_key(model.lower(), drain, gate, source, bulk, si_value(params["w"]),
                            si_value(params["l"]))
            groups[key].append((nodes, params))
            if first_mos is None:
                first_mos = len(output)
                output.append(None)
        else:
            output.append(line)
    if first_mos is None:
        raise MergeError("the extracted netlist holds no MOS device")

    missing = set(units) - set(groups)
    extra = set(groups) - set(units)
    if missing or extra:
        raise MergeError(f"groups differ from the schematic: missing {sorted(missing)}, "
                         f"extra {sorted(extra)}")

    merged = []
    for number, key in enumerate(sorted(groups)):
        model, (first, second), gate, bulk, finger_nm, length_nm = key
        first, second, gate, bulk = (spelling[net] for net in (first, second, gate, bulk))
        fingers = groups[key]
        counts = sorted(units[key])
        if sum(counts) != len(fingers):
            raise MergeError(f"{model} {first}/{second}/{gate}: {len(fingers)} fingers "
                             f"extracted, {sum(counts)} in the schematic")
        # areas and perimeters by the net they sit on, since fingers alternate
        area = defaultdict(float)
        for (drain, _, source, _), params in fingers:
            for side, net in (("d", drain), ("s", source)):
                area[("a", net)] += si_value(params.get(f"a{side}", "0"))
                area[("p", net)] += si_value(params.get(f"p{side}", "0"))
        total = len(fingers)
        for unit, count in enumerate(counts):
            share = count / total
            merged.append(
                f"XU{number}_{unit} {first} {gate} {second} {bulk} {model} "
                f"w={count * finger_nm / 1000:g}u l={length_nm / 1000:g}u ng={count} "
                f"ad={area[('a', first)] * share:.6g} pd={area[('p', first)] * share:.6g} "
                f"as={area[('a', second)] * share:.6g} ps={area[('p', second)] * share:.6g} "
                f"pre_layout=0")
    return output[:first_mos] + merged + [line for line in output[first_mos + 1:]]


def main(argv):
    if len(argv) < 5:
        print("usage: merge_fingers.py EXTRACTED OUTPUT TOP SCHEMATIC...", file=sys.stderr)
        return 2
    extracted, output, top, schematics = argv[1], argv[2], argv[3].lower(), argv[4:]
    try:
        units = schematic_units(read_subcircuits(schematics), top)
        lines = merge(Path(extracted).read_text(), units)
    except (OSError, KeyError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* {top} extracted with C only, fingers merged into the schematic's units\n"
              f"* generated by flow/merge_fingers.py from {extracted}; do not edit\n")
    Path(output).write_text(header + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
