#!/usr/bin/env python3
"""rx_ctrl through the stock OpenROAD flow, then its violations and slacks."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "rx_ctrl", "config.mk")
STA_SCRIPT = os.path.join(FLOW, "rx_ctrl", "sta.tcl")
STAGES = os.path.join("ihp-sg13g2", "rx_ctrl", "base")
CORNERS = ("slow", "fast")
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

# metrics that count violations, by the flow's log that holds them
ROUTE_VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_VIOLATIONS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                    "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                    "finish__timing__drv__hold_violation_count")

GROUP = re.compile(r"^(min_delay/hold|max_delay/setup) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \([^)]*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
OUTPUTS = re.compile(r"^outputs (\S+)$")
CHECK = {"min_delay/hold": "min", "max_delay/setup": "max"}
TABLE_HEADER = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
                re.compile(r"^-+$"))


class FlowError(Exception):
    """A flow run or report that gives no trustworthy figure."""


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite, so nothing was timed")
    return value


def read_timing(text):
    """Least setup and hold slack of a report written by sta.tcl.

    The endpoint tables must time every output for both checks, and their
    least slacks must agree with the worst-slack lines.
    """
    lines = [line.strip() for line in text.splitlines()]
    outputs = None
    slacks = {"max": [], "min": []}
    worst = {}
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Warning:"):
            raise FlowError(f"check_setup: {line}")
        if line == "No paths found.":
            raise FlowError("no path was timed")
        match = OUTPUTS.match(line)
        if match:
            outputs = int(finite(match.group(1), "output count"))
            continue
        match = WORST.match(line)
        if match:
            check = match.group(1)
            if check in worst:
                raise FlowError(f"worst slack {check} is reported twice")
            worst[check] = finite(match.group(2), f"worst slack {check}")
            continue
        if line.startswith("worst slack"):
            raise FlowError(f"garbled line: {line!r}")
        match = GROUP.match(line)
        if not match:
            continue

        # one endpoint table: a blank line, its header, then rows up to a blank line
        check = CHECK[match.group(1)]
        while index < len(lines) and not lines[index]:
            index += 1
        for pattern in TABLE_HEADER:
            if index >= len(lines) or not pattern.match(lines[index]):
                raise FlowError(f"endpoint table of {line!r} has no header")
            index += 1
        while index < len(lines) and lines[index]:
            row = ENDPOINT.match(lines[index])
            if not row:
                raise FlowError(f"garbled line: {lines[index]!r}")
            slacks[check].append(finite(row.group(4), f"slack of {row.group(1)}"))
            index += 1

    if outputs is None:
        raise FlowError("the report does not give the number of outputs")
    result = {}
    for check, name in (("max", "setup"), ("min", "hold")):
        if not slacks[check]:
            raise FlowError(f"no {name} endpoint was timed")
        if len(slacks[check]) != outputs:
            raise FlowError(f"{len(slacks[check])} {name} endpoints timed, {outputs} outputs")
        if check not in worst:
            raise FlowError(f"no worst slack {check} line")
        least = min(slacks[check])
        if abs(least - worst[check]) > 1e-3:
            raise FlowError(f"worst {name} slack {worst[check]} disagrees with the endpoints' {least}")
        result[name] = least
    return result["setup"], result["hold"]


def corner_slack(text):
    """Least of setup and hold slack at one corner."""
    return min(read_timing(text))


def count_violations(route_metrics, final_metrics):
    """Sum of the flow's violation counts, and each count by metric."""
    counts = {}
    for metrics, keys in ((route_metrics, ROUTE_VIOLATIONS), (final_metrics, FINAL_VIOLATIONS)):
        for key in keys:
            if key not in metrics:
                raise FlowError(f"metric {key} is missing")
            value = metrics[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise FlowError(f"metric {key} is {value!r}, not a count")
            counts[key] = value
    return sum(counts.values()), counts


def run(command, log, environment=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-40:]))
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join("build", "flow"))
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool {tool}")

        # A fresh flow every time, because make would keep results that a
        # changed config.mk or script does not invalidate.
        orfs = os.path.join(work, "orfs")
        shutil.rmtree(orfs, ignore_errors=True)
        os.makedirs(orfs)
        make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={orfs}", f"NUM_CORES={CORES}"]
        start = time.monotonic()
        run(make + ["finish"], os.path.join(work, "orfs.log"))
        print(f"flow: ORFS took {time.monotonic() - start:.0f} s", file=sys.stderr)

        logs = os.path.join(orfs, "logs", STAGES)
        total, counts = count_violations(read_json(os.path.join(logs, "5_2_route.json")),
                                         read_json(os.path.join(logs, "6_report.json")))
        for key, value in counts.items():
            print(f"flow: {key} {value}", file=sys.stderr)

        slacks = {}
        for corner in CORNERS:
            report = os.path.join(work, f"sta_{corner}.rpt")
            if os.path.exists(report):
                os.remove(report)
            run(make + ["run", f"RUN_SCRIPT={STA_SCRIPT}", f"RUN_LOG_NAME_STEM=sta_{corner}"],
                os.path.join(work, f"sta_{corner}.log"),
                dict(os.environ, CTRL_STA_CORNER=corner, CTRL_STA_REPORT=report))
            try:
                with open(report) as handle:
                    text = handle.read()
            except OSError as error:
                raise FlowError(f"{report}: {error}") from None
            try:
                slacks[corner] = corner_slack(text)
            except FlowError as error:
                raise FlowError(f"{corner}: {error}") from None
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {total}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
