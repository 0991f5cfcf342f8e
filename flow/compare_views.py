#!/usr/bin/env python3
"""Run the controller's transistor and logic views over every input code in ngspice, and compare their outputs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from festoon import MeasurementError  # noqa: E402
from festoon.phasor import read_wrdata  # noqa: E402

INPUTS = ("RST_N", "TEST_EN", "PATH_SEL1", "PATH_SEL0", "AUX_EN", "MON_SEL2", "MON_SEL1", "MON_SEL0")
SUPPLIES = ("VDD", "VSS")
VDD = 1.2


# outputs within 10 % of a rail
RAIL_SHARE = 0.1


class ViewError(Exception):
    """Views that cannot be run, or that disagree."""


def subckt_ports(text, source):
    """Name and ports of the one .subckt a view holds, joined over continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split()[1:] for line in joined.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    top = [words for words in found if not words[0].startswith("sg13g2_")]
    if len(top) != 1:
        raise ViewError(f"{source}: expected one controller .subckt, found {len(top)}")
    return top[0][0], top[0][1:]


def renamed(text, old, new):
    """The view's text with its top subcircuit renamed, so that both views fit in one deck."""
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(old)}(\s)", rf"\g<1>{new}\2", text)
    return re.sub(rf"(?im)^(\.ends\s+){re.escape(old)}\s*$", rf"\g<1>{new}", text)


def code_sources(inputs):
    """A source for each input that follows one bit of the swept code in VCODE, the first input the MSB."""
    lines = ["VCODE code 0 0"]
    for index, name in enumerate(inputs):
        weight = 2 ** (len(inputs) - 1 - index)
        bit = f"floor((v(code) + 0.5) / {weight}) - 2 * floor((v(code) + 0.5) / {2 * weight})"
        lines.append(f"B{name} in_{name} 0 v={{vdd}} * ({bit})")
    return lines


def kit_lines(pdk_root, corner="tt"):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    library = models / "models/cornerMOSlv.lib"
    osdi = [models / "osdi/psp103.osdi", models / "osdi/psp103_nqs.osdi"]
    for path in (library, *osdi):
        if not path.is_file():
            raise ViewError(f"kit file {path} is missing")
    return f".lib {library} mos_{corner}", [f"pre_osdi {path}" for path in osdi]


def sweep_deck(transistor_text, logic_text, pdk_root, vdd=VDD):
    """Deck text and the output names, for both views side by side."""
    transistor_name, ports = subckt_ports(transistor_text, "transistor view")
    logic_name, logic_ports = subckt_ports(logic_text, "logic view")
    if logic_ports != ports:
        raise ViewError(f"ports differ: transistor view {ports}, logic view {logic_ports}")
    if list(ports[-2:]) != list(SUPPLIES):
        raise ViewError(f"ports must end in {' '.join(SUPPLIES)}")
    missing = [name for name in INPUTS if name not in ports]
    if missing:
        raise ViewError(f"inputs {missing} are not ports of the views")
    outputs = [name for name in ports[:-2] if name not in INPUTS]
    library, osdi = kit_lines(pdk_root)

    def pins(prefix):
        return " ".join(f"in_{name}" if name in INPUTS else f"{prefix}_{name}" for name in ports[:-2])

    saved = " ".join(f"v(t_{name}) v(l_{name})" for name in outputs)
    lines = [
        "rx_ctrl transistor and logic views over every input code",
        library,
        f".param vdd={vdd}",
        "VDD vdd 0 {vdd}",
        *code_sources(INPUTS),
        f"XTRANSISTOR {pins('t')} vdd 0 {transistor_name}",
        f"XLOGIC {pins('l')} vdd 0 {logic_name}_logic",
        transistor_text,
        renamed(logic_text, logic_name, f"{logic_name}_logic"),
        ".control",
        *osdi,
        "set num_threads=1",
        f"save {saved}",
        f"dc VCODE 0 {2 ** len(INPUTS) - 1} 1",
        f"wrdata codes.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), outputs


def run(transistor_path, logic_path, work, pdk_root, vdd=VDD):
    """Each output's level in each view at every code, as {name: (transistor, logic)} arrays."""
    texts = []
    for path in (transistor_path, logic_path):
        try:
            texts.append(Path(path).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise ViewError(f"cannot read {path}: {error}") from None
    deck, outputs = sweep_deck(*texts, pdk_root, vdd)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "codes.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "codes.log").write_text(log)
    if result.returncode != 0:
        raise ViewError(f"ngspice exited with {result.returncode}, see {work / 'codes.log'}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation interrupted" in lowered:
            raise ViewError(f"ngspice: {line.strip()}")
    try:
        codes, signals = read_wrdata(work / "codes.txt", 2 * len(outputs))
    except MeasurementError as error:
        raise ViewError(str(error)) from None
    if not np.array_equal(codes, np.arange(2 ** len(INPUTS))):
        raise ViewError(f"the sweep holds {len(codes)} points, not every code once")
    return {name: (signals[2 * index], signals[2 * index + 1]) for index, name in enumerate(outputs)}


def code_text(code):
    bits = format(code, f"0{len(INPUTS)}b")
    return " ".join(f"{name}={bit}" for name, bit in zip(INPUTS, bits))


def compare(levels, vdd=VDD):
    """Every disagreement: an output off both rails, or a different logic level in the two views."""
    problems = []
    for name, (transistor, logic) in levels.items():
        for view, values in (("transistor", transistor), ("logic", logic)):
            for code in np.flatnonzero((values > RAIL_SHARE * vdd) & (values < (1 - RAIL_SHARE) * vdd)):
                problems.append(f"{name} of the {view} view at {values[code]:.3f} V, {code_text(code)}")
        for code in np.flatnonzero((transistor > vdd / 2) != (logic > vdd / 2)):
            problems.append(f"{name} is {transistor[code]:.3f} V in the transistor view and "
                            f"{logic[code]:.3f} V in the logic view, {code_text(code)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor", help="the controller's gate netlist with the kit's cells")
    parser.add_argument("logic", help="the same netlist as XSPICE gates")
    parser.add_argument("--work", default="build/compare_views")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise ViewError("PDK_ROOT is not set")
        levels = run(args.transistor, args.logic, args.work, pdk_root)
    except ViewError as error:
        print(f"compare_views: {error}", file=sys.stderr)
        return 1
    problems = compare(levels)
    for problem in problems:
        print(problem)
    print(f"{len(levels)} outputs over {2 ** len(INPUTS)} codes, {len(problems)} disagreements")
    return 1 if problems or not levels else 0


if __name__ == "__main__":
    sys.exit(main())
