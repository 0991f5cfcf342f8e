#!/usr/bin/env python3
"""Generates the datasheet's PNGs and results table from a sign-off run's records."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import LOAD_OHM, emf_of, rf_run, two_tone_run  # noqa: E402
from festoon.iip3 import iip3_dbm  # noqa: E402
from festoon.phasor import read_wrdata  # noqa: E402
from festoon.rf import dbm  # noqa: E402

FIGURES = ("results", "cg_irr", "two_tone", "startup")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_HEADER = ["freq_ghz", "cg_db", "irr_db", "iip3_dbm", "im3_slope"]

# rf bench: desired tones, each with its image 4 GHz below
RF_GHZ = (24, 27, 30)
RF_LEVEL_DBM = -40.0

# mgtr bench: auxiliaries on, then held off, each at two levels a tone
AUX_STATES = (1, 0)
TONE_LEVELS_DBM = (-34.0, -30.0)

# startup bench: the deck's wrdata columns, and each ramp's record and end
BIASES = ["vbm", "vbm2", "vba1", "vba2", "vba3", "vbc", "vbmi", "vbmq"]
RAMPS = (("100 ns", "startup_wave_100ns.txt", 100e-9), ("10 us", "startup_wave_10us.txt", 10e-6))

# Benches whose figures are estimates rather than measurements. ngspice has no
# periodic noise analysis, so the noise figure is a .noise estimate.
ESTIMATES = {"noise"}
MODEL_BENCHES = {"model"}

CORE_EXTRACTED = re.compile(r"^\* rx_core, extracted by ", re.MULTILINE)


# Configuration of the run

@dataclass
class Config:
    path: Path
    corners: list
    rows: list


def read_config(path, root=ROOT):
    """Corner names and spec rows of a sign-off configuration, included files first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the configuration {path}: {error}") from error
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, rows = [], []
    for name in includes:
        part = read_config(Path(root) / name, root)
        corners += part.corners
        rows += part.rows
    for corner in data.get("corner", []):
        if "name" not in corner:
            raise MeasurementError(f"{path}: a [[corner]] has no name")
        corners.append(corner["name"])
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise MeasurementError(f"{path}: a [[spec]] row lacks a name or a BENCH.FIGURE")
        rows.append({"name": row["name"], "bench": row["figure"].split(".")[0],
                     "about": row.get("about") or row["name"]})
    return Config(path, corners, rows)


# Tables that the spec check writes

def read_values(path):
    """spec/values.csv as a list of (row, where, value, unit, netlist)."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise MeasurementError(f"{path}, line {number}: cannot parse {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {line[2]!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: {line[2]} is not finite")
        values.append((line[0], line[1], value, line[3], line[4]))
    return values


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace("\\|", "|") for part in parts]


def read_table(path):
    """spec/table.md as a list of dicts keyed by the table's header."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise MeasurementError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise MeasurementError(f"{path}, line {number}: cannot parse {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def corner_of(where):
    """The corner's name at the head of a value's place ('tt', 'tt sample 3', 'tt, mean of 5 samples')."""
    return re.split(r"[\s,]", where.strip(), maxsplit=1)[0]


@dataclass
class Row:
    name: str
    bench: str
    about: str
    limit: str
    unit: str
    worst: str
    where: str
    status: str
    values: list = field(default_factory=list)


def join_rows(config, table, values):
    """Match table.md's rows to the configuration's rows, in order, and give each its values.

    table.md follows the configuration's row order and may leave rows out
    (signoff sim runs only the rows of the benches it is given). Two rows
    can share their words, so the match walks both lists together.
    """
    joined, position = [], 0
    for entry in table:
        while position < len(config.rows) and config.rows[position]["about"] != entry["Row"]:
            position += 1
        if position == len(config.rows):
            raise MeasurementError(f"table.md row {entry['Row']!r} matches no row of {config.path}, in order")
        row = config.rows[position]
        position += 1
        joined.append(Row(name=row["name"], bench=row["bench"], about=row["about"], limit=entry["Limit"], unit=entry["Unit"], worst=entry["Worst"],
                          where=entry["Where"], status=entry["Status"]))
    names = {row.name: row for row in joined}
    for name, where, value, _, _ in values:
        if name not in names:
            raise MeasurementError(f"values.csv holds row {name}, which table.md does not")
        names[name].values.append((where, value))
    for row in joined:
        if bool(row.values) != bool(row.worst):
            raise MeasurementError(f"values.csv and table.md disagree on whether row {row.name} was measured")
    return joined


# The run's folders

class Run:
    """A sign-off run's records: a whole `signoff run` or the folder of `signoff sim --out`.

    Both leave spec/BENCH/POINT/ with each run's files, and spec/values.csv
    and spec/table.md. A whole run adds report.json.
    """

    def __init__(self, folder, config=None):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasurementError(f"{self.folder}: no such run folder")
        self.spec = self.folder / "spec"
        self.report = None
        report = self.folder / "report.json"
        if report.exists():
            try:
                self.report = json.loads(report.read_text())
            except (OSError, ValueError) as error:
                raise MeasurementError(f"cannot read {report}: {error}") from error
            if not isinstance(self.report, dict) or "name" not in self.report or "checks" not in self.report:
                raise MeasurementError(f"{report} lacks the run's name or its checks")
            if "spec" not in self.report["checks"]:
                raise MeasurementError(f"{report}: the run has no spec check, so it holds no bench records")
        if not self.spec.is_dir():
            raise MeasurementError(f"{self.folder} holds no spec folder, so it is no sign-off run's records")
        if config is None:
            name = self.report["name"] if self.report else "festoon_rx"
            config = ROOT / "signoff" / f"{name}.toml"
        self.config = read_config(config)

    def rows(self):
        return join_rows(self.config, read_table(self.spec / "table.md"), read_values(self.spec / "values.csv"))

    def corners(self, bench):
        """Corners of the configuration that hold a nominal run of this bench, in the configuration's order."""
        folder = self.spec / bench
        found = [corner for corner in self.config.corners if (folder / corner).is_dir()]
        if not found:
            raise MeasurementError(f"{folder} holds no nominal run at any corner of {self.config.path.name}")
        return found

    def point(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder} is missing: the run holds no {bench} records at {corner}")
        return folder

    def view(self, bench):
        """How a bench's runs held the core: 'extracted core', 'schematic' or 'model'."""
        if bench in MODEL_BENCHES:
            return "model"
        folder = self.spec / bench
        points = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not points:
            return ""
        views = set()
        for point in points:
            try:
                text = (point / "cells.spice").read_text()
            except OSError as error:
                raise MeasurementError(f"cannot read the netlist of {point}: {error}") from error
            if CORE_EXTRACTED.search(text):
                views.add("extracted core")
            else:
                views.add("schematic")
        if len(views) > 1:
            raise MeasurementError(f"the runs of {bench} mix views: {sorted(views)}")
        view = views.pop()
        return view + ", estimate" if bench in ESTIMATES else view

    def describe(self):
        if not self.report:
            return "signoff sim records"
        version = self.report.get("version")
        tool = f"signoff {version}" if version else "signoff"
        return f"{tool} run of {self.report['name']}, verdict {self.report.get('verdict', 'not given')}"


# Records of the benches

def read_model_sweep(path):
    """The model bench's band sweep, as a dict of arrays keyed by the header's names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the model bench's sweep is needed for the model's lines")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or [word.strip() for word in lines[0].split(",")] != SWEEP_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(SWEEP_HEADER)}")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise MeasurementError(f"{path}: cannot parse {line!r}") from error
        if len(numbers) != len(SWEEP_HEADER) or not all(map(math.isfinite, numbers)):
            raise MeasurementError(f"{path}: cannot parse {line!r}")
        rows.append(numbers)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: a sweep needs at least two points")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: freq_ghz does not rise")
    if frequency[0] > RF_GHZ[0] + 1e-9 or frequency[-1] < RF_GHZ[-1] - 1e-9:
        raise MeasurementError(
            f"{path}: the sweep covers {frequency[0]:g} to {frequency[-1]:g} GHz, not {RF_GHZ[0]} to {RF_GHZ[-1]}")
    return {name: table[:, column] for column, name in enumerate(SWEEP_HEADER)}


def rf_points(folder):
    """Conversion gain and image rejection at 24, 27 and 30 GHz from one rf run, as rf_post takes them."""
    emf = emf_of(RF_LEVEL_DBM, 50.0)
    points = {}
    for ghz in RF_GHZ:
        desired = rf_run(Path(folder) / f"rf_{ghz}_0.txt", ghz * 1e9, ghz * 1e9, emf)
        image = rf_run(Path(folder) / f"rf_{ghz}_1.txt", ghz * 1e9 - 4e9, ghz * 1e9, emf)
        points[ghz] = (desired.cg_db, desired.cg_db - image.cg_db)
    return points


def output_dbm(phasor):
    """Power of a differential output phasor into the 100 ohm load."""
    return dbm(abs(phasor) ** 2 / (2.0 * LOAD_OHM))


@dataclass
class TwoTone:
    aux: int
    levels: tuple
    fundamental_dbm: list
    im3_dbm: list
    product: str
    anchor_dbm: float
    iip3_dbm: float
    oip3_dbm: float


def two_tone_points(folder):
    """Fundamental and IM3 output power of the mgtr records, with auxiliaries on and off.

    The intercept is the one mgtr_post takes: the lowest of both IM3 products
    at both levels, each against its neighbouring tone. The points drawn are
    that product and tone at every level.
    """
    result = {}
    for aux in AUX_STATES:
        lines = {level: two_tone_run(Path(folder) / f"aux{aux}_{-level:.0f}.txt", level)
                 for level in TONE_LEVELS_DBM}
        candidates = [(iip3_dbm(level, lines[level][tone], lines[level][product]), level, product, tone)
                      for level in TONE_LEVELS_DBM for product, tone in (("low", "f1"), ("high", "f2"))]
        intercept, anchor, product, tone = min(candidates)
        fundamental = [output_dbm(lines[level][tone]) for level in TONE_LEVELS_DBM]
        im3 = [output_dbm(lines[level][product]) for level in TONE_LEVELS_DBM]
        at_anchor = fundamental[TONE_LEVELS_DBM.index(anchor)]
        result[aux] = TwoTone(aux=aux, levels=TONE_LEVELS_DBM, fundamental_dbm=fundamental, im3_dbm=im3,
                              product=product, anchor_dbm=anchor, iip3_dbm=intercept,
                              oip3_dbm=at_anchor + intercept - anchor)
    return result


def startup_waves(folder):
    """Each ramp's biases against time after the ramp's end: {ramp: (time, {bias: wave})}."""
    waves = {}
    for label, record, ramp_end in RAMPS:
        time, columns = read_wrdata(Path(folder) / record, len(BIASES))
        if time[-1] <= ramp_end:
            raise MeasurementError(f"{Path(folder) / record} ends before its ramp does")
        waves[label] = (time - ramp_end, dict(zip(BIASES, columns)))
    return waves


# Results table

def number(text):
    try:
        return f"{float(text):.5g}"
    except ValueError as error:
        raise MeasurementError(f"table.md: the worst figure {text!r} is not a number") from error


def corner_cell(values, corner):
    found = [value for where, value in values if corner_of(where) == corner]
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.5g}"
    return f"{min(found):.5g} to {max(found):.5g} ({len(found)} runs)"


def read_pending(path):
    """The pending list as (key, reason) pairs."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    items = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise MeasurementError(f"{path}: the line {line!r} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def results_rst(run, run_name, pending):
    rows = run.rows()
    corners = run.config.corners
    lines = [
        ".. Generated by doc/datasheet.py from the sign-off records of "
        f"{run_name}; run `make datasheet` to remake it.",
        "",
        f"Every figure in this table comes from {run_name} ({run.describe()}).",
        "The columns of the corners hold each corner's nominal figure, or the",
        "least and greatest of its runs where the row takes mismatch samples.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Figure", "Specification", *corners, "Worst", "View", "Status"]
    body = []
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        worst = f"{number(row.worst)}{unit} at {row.where}" if row.worst else ""
        status = row.status.replace(" on the schematic", "")
        view = run.view(row.bench) if row.values else ("model" if row.bench in MODEL_BENCHES else "")
        body.append([row.about, f"{row.limit}{unit}", *(corner_cell(row.values, corner) for corner in corners),
                     worst, view, status])
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines += ["", "Items on the pending list (signoff/pending) of the tree that made this table:", ""]
    lines += [f"- ``{key}``: {reason}" for key, reason in pending] or ["- none"]
    return "\n".join(lines) + "\n"


# Drawings

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


CORNER_COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}


def _colour(corner, index):
    return CORNER_COLOURS.get(corner, f"C{index}")


def _finish(pyplot, figure, run_name, path, bottom=0.03, top=1.0):
    figure.text(0.01, 0.01, run_name, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, bottom, 1, top))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def load_cg_irr(run):
    corners = run.corners("rf")
    sweeps = {corner: read_model_sweep(run.spec / "model" / corner / "model_sweep.csv") for corner in corners}
    points = {corner: rf_points(run.point("rf", corner)) for corner in corners}
    return corners, sweeps, points


def draw_cg_irr(records, run_name, path):
    corners, sweeps, points = records
    pyplot = _pyplot()
    figure, (gain_axes, image_axes) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    for index, corner in enumerate(corners):
        colour = _colour(corner, index)
        sweep = sweeps[corner]
        gain_axes.plot(sweep["freq_ghz"], sweep["cg_db"], color=colour, label=corner)
        image_axes.plot(sweep["freq_ghz"], sweep["irr_db"], color=colour)
        ghz = list(points[corner])
        gain_axes.plot(ghz, [points[corner][f][0] for f in ghz], "o", color=colour, markersize=4)
        image_axes.plot(ghz, [points[corner][f][1] for f in ghz], "o", color=colour, markersize=4)
    gain_axes.set_ylabel("conversion gain (dB)")
    image_axes.set_ylabel("image rejection (dB)")
    image_axes.set_xlabel("RF frequency (GHz)")
    gain_axes.set_title("model sweep (lines) and transistors, nominal (points)", fontsize=9)
    gain_axes.legend(fontsize=7, ncol=len(corners))
    for axes in (gain_axes, image_axes):
        axes.grid(True, alpha=0.3)
    _finish(pyplot, figure, run_name, path)


def load_two_tone(run):
    corners = run.corners("mgtr")
    return corners, {corner: two_tone_points(run.point("mgtr", corner)) for corner in corners}


def draw_two_tone(records, run_name, path):
    corners, measured = records
    pyplot = _pyplot()
    figure, axes_list = pyplot.subplots(1, len(corners), figsize=(6, 4), squeeze=False)
    for axes, corner in zip(axes_list[0], corners):
        for aux, colour in zip(AUX_STATES, ("tab:blue", "tab:orange")):
            tone = measured[corner][aux]
            start = min(tone.levels) - 10.0
            stop = tone.iip3_dbm + 5.0
            fundamental_at = tone.fundamental_dbm[tone.levels.index(tone.anchor_dbm)]
            im3_at = tone.im3_dbm[tone.levels.index(tone.anchor_dbm)]
            sweep = np.array([start, stop])
            axes.plot(sweep, fundamental_at + (sweep - tone.anchor_dbm), "-", color=colour, linewidth=1)
            axes.plot(sweep, im3_at + 3.0 * (sweep - tone.anchor_dbm), "--", color=colour, linewidth=1)
            axes.plot(tone.levels, tone.fundamental_dbm, "o", color=colour, markersize=4,
                      label=f"AUX_EN {aux}, IIP3 {tone.iip3_dbm:+.1f} dBm")
            axes.plot(tone.levels, tone.im3_dbm, "s", color=colour, markersize=4)
            axes.plot([tone.iip3_dbm], [tone.oip3_dbm], "x", color=colour)
        axes.plot([], [], "o-", color="0.4", markersize=4, label="fundamental, slope 1")
        axes.plot([], [], "s--", color="0.4", markersize=4, label="IM3, slope 3")
        axes.set_xlabel("input power per tone (dBm)")
        axes.set_ylabel("output power (dBm, 100 ohm)")
        axes.set_title(f"IF chain, test mode, I path, {corner}", fontsize=9)
        axes.legend(fontsize=7, loc="lower right", handlelength=3)
        axes.grid(True, alpha=0.3)
    _finish(pyplot, figure, run_name, path)


def load_startup(run):
    corners = run.corners("startup")
    return corners, {corner: startup_waves(run.point("startup", corner)) for corner in corners}


def draw_startup(records, run_name, path):
    corners, waves = records
    pyplot = _pyplot()
    columns = 1 if len(corners) == 1 else 2
    rows = math.ceil(len(corners) / columns)
    figure, axes_list = pyplot.subplots(rows, columns, figsize=(6, 4), sharex=True, sharey=True, squeeze=False)
    for axes, corner in zip(axes_list.flat, corners):
        for index, bias in enumerate(BIASES):
            for (label, _, _), style in zip(RAMPS, ("-", ":")):
                time, biases = waves[corner][label]
                axes.plot(time * 1e6, biases[bias], style, color=f"C{index}", linewidth=1,
                          label=bias if style == "-" else None)
        axes.set_xlim(-1.0, 3.0)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, alpha=0.3)
    for axes in list(axes_list.flat)[len(corners):]:
        axes.set_visible(False)
    figure.supxlabel("time after the supply ramp's end (us), 100 ns ramp solid, 10 us ramp dotted",
                      fontsize=9, y=0.045)
    figure.supylabel("bias (V)", fontsize=9)
    handles, labels = axes_list.flat[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=len(BIASES), loc="upper center", frameon=False)
    _finish(pyplot, figure, run_name, path, bottom=0.07, top=0.93)


DRAWINGS = {"cg_irr": (load_cg_irr, draw_cg_irr), "two_tone": (load_two_tone, draw_two_tone),
            "startup": (load_startup, draw_startup)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a whole signoff run, or of signoff sim --out")
    parser.add_argument("--name", default="", help="the run's name, printed on every figure and in the table")
    parser.add_argument("--config", help="the run's configuration (default: from report.json, else festoon_rx)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs and the table")
    parser.add_argument("--only", default=",".join(FIGURES), help=f"some of {','.join(FIGURES)}")
    args = parser.parse_args(argv)

    # Every record is read before anything is written, so a run that lacks
    # one leaves the last complete set of outputs as it was.
    try:
        wanted = [name.strip() for name in args.only.split(",") if name.strip()]
        if not wanted or set(wanted) - set(FIGURES):
            raise MeasurementError(f"--only takes some of {','.join(FIGURES)}")
        out = Path(args.out)
        if not out.is_dir():
            raise MeasurementError(f"{out}: no such folder for the outputs")
        run = Run(args.run, args.config)
        run_name = args.name.strip() or f"the records in {run.folder}"
        outputs = {}
        for name in wanted:
            if name == "results":
                text = results_rst(run, run_name, read_pending(ROOT / "signoff" / "pending"))
                outputs["datasheet_results.rst"] = (lambda path, text=text: path.write_text(text))
            else:
                load, draw = DRAWINGS[name]
                records = load(run)
                outputs[f"datasheet_{name}.png"] = (
                    lambda path, draw=draw, records=records: draw(records, run_name, path))
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for file_name, write in outputs.items():
        write(out / file_name)
        print(f"datasheet: wrote {out / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
