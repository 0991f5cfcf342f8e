#!/usr/bin/env python3
"""Large-signal sweep results: B1dB, P1dB and the whole-receiver two-tone, from signoff sim records."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

# one BLAS thread, since the fits are small and the cores run ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import emf_of  # noqa: E402
from festoon.iip3 import iip3_dbm, im3_slope  # noqa: E402
from festoon.large_signal import (DESIRED_DBM, gain_loss_db, guaranteed_level,  # noqa: E402
                                  guard_margin_db, one_db_point, run_gains, settled_gain_db,
                                  slope_departure, worst_level, envelope_phasors,
                                  beat_averaged_phasors, BLOCKER_FIT, BLOCKER_LINES,
                                  BLOCKER_WINDOWS, TONE_LINES, TONE_WINDOWS)
from festoon.phasor import phasors, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
RUN_NAME = re.compile(r"^(tt|slow_hot|slow_cold|fast_cold)_(.+)$")
PARAMETER = re.compile(r"([a-z]+)_(-?\d+(?:\.\d+)?)")

TWO_TONE_HZ = (2.0e9, 2.1e9)
TWO_TONE_WINDOW = (5e-9, 25e-9)
TWO_TONE_HALVES = ((5e-9, 15e-9), (15e-9, 25e-9))
GUARD_DB = 20.0


def parse_run(folder):
    match = RUN_NAME.match(folder.name)
    if not match:
        raise MeasurementError(f"{folder}: not a run folder of a known corner")
    corner, rest = match.groups()
    parameters = {name: float(value) for name, value in PARAMETER.findall(rest)}
    return corner, parameters


def cpu_seconds(folder):
    text = (folder / "run.log").read_text(errors="replace")
    times = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    if not times:
        raise MeasurementError(f"{folder}: run.log holds no analysis time")
    return float(times[-1])


def settled_run(folder, kind, level):
    """One sweep run as a row: gains in both late windows, the settled gain or why it was refused."""
    corner, parameters = parse_run(folder)
    row = {"corner": corner, "kind": kind, "level_dbm": level, "run": str(folder)}
    try:
        if kind == "blocker":
            early, late = run_gains(folder / "blocker.txt", DESIRED_DBM, level, vectors=16)
        else:
            early, late = run_gains(folder / "tone.txt", level, vectors=16)
        row.update(early_db=early, late_db=late, cpu_s=cpu_seconds(folder))
        row["gain_db"] = settled_gain_db(early, late)
    except (MeasurementError, OSError) as error:
        row["refused"] = str(error)
    return row


def sweep_rows(base):
    rows = []
    for kind, pattern, name in (("tone", "tone*/spec/sweep_tone/*_level_*", "level"),
                                ("blocker", "blocker*/spec/sweep_blocker/*_blocker_*", "blocker")):
        for folder in sorted(base.glob(pattern)):
            corner, parameters = parse_run(folder)
            rows.append(settled_run(folder, kind, parameters[name]))
    return rows


# differential nodes along the I path, in the order of the records' columns
STAGES = (("mixer IF node", 4, 5), ("IF1 output", 6, 7), ("IF2 gate", 8, 9), ("IF2 output", 10, 11),
          ("IF output", 2, 3))


def stage_losses(blocker_run, reference_run):
    """Loss of the desired tone at each node of the I path, blocker run against reference run.

    Also the swing of each node's P side (least and greatest) in the blocker run.
    """
    result = []
    records = []
    plans = ((blocker_run, "blocker.txt", BLOCKER_WINDOWS[1], BLOCKER_LINES),
             (reference_run, "tone.txt", TONE_WINDOWS[1], TONE_LINES))
    for folder, name, window, lines in plans:
        records.append((read_wrdata(folder / name, 16), window, lines))
    for label, plus, minus in STAGES:
        values = []
        for (time, columns), window, lines in records:
            if window[1] - window[0] > BLOCKER_FIT:
                (value,) = beat_averaged_phasors(time, columns[plus] - columns[minus], [2.0e9], *window,
                                                 lines)
            else:
                (value,) = envelope_phasors(time, columns[plus] - columns[minus], [2.0e9], *window, lines)
            values.append(abs(value))
        (time, columns), window, _ = records[0]
        inside = (time >= window[0]) & (time <= window[1])
        result.append((label, 20 * math.log10(values[1] / values[0]),
                       columns[plus][inside].min(), columns[plus][inside].max()))
    return result


def one_db(rows, corner, kind):
    """(level, reference, points) of B1dB ('blocker') or P1dB ('tone') at a corner."""
    reference = [row for row in rows if row["corner"] == corner and row["kind"] == "tone"
                 and row["level_dbm"] == DESIRED_DBM]
    if len(reference) != 1 or "gain_db" not in reference[0]:
        raise MeasurementError(f"{corner}: no settled small-signal reference run")
    reference_db = reference[0]["gain_db"]
    points = sorted((row for row in rows if row["corner"] == corner and row["kind"] == kind
                     and row["level_dbm"] > DESIRED_DBM), key=lambda row: row["level_dbm"])
    for row in points:
        if "gain_db" in row:
            row["loss_db"] = gain_loss_db(reference_db, row["gain_db"])
    settled = [row for row in points if "gain_db" in row]
    # the reference itself is the sweep's lowest point, with no loss
    levels = [DESIRED_DBM] + [row["level_dbm"] for row in settled]
    gains = [reference_db] + [row["gain_db"] for row in settled]
    if kind == "blocker":
        levels[0] = -150.0
    return one_db_point(levels, gains, reference_db), reference_db, points


def two_tone(folders):
    """Per level: lines in dBV at the output, guard, IIP3; slopes between levels."""
    levels = []
    for folder in folders:
        corner, parameters = parse_run(folder)
        level = parameters["level"]
        time, (emf_total, emf_second, out_p, out_n) = read_wrdata(folder / "two_tone.txt", 4)
        expected = emf_of(level, 50.0)
        first = phasors(time, emf_total - emf_second, [28.5e9], *TWO_TONE_WINDOW)[0]
        second = phasors(time, emf_second, [28.6e9], *TWO_TONE_WINDOW)[0]
        for value in (first, second):
            if abs(abs(value) - expected) > 0.02 * expected:
                raise MeasurementError(f"{folder}: source tone {abs(value):.4g} V, expected {expected:.4g} V")
        output = out_p - out_n
        f1, f2 = TWO_TONE_HZ
        low_hz, high_hz, guard_hz = 2 * f1 - f2, 2 * f2 - f1, (f1 + f2) / 2
        low, tone1, guard, tone2, high = phasors(time, output, [low_hz, f1, guard_hz, f2, high_hz],
                                                 *TWO_TONE_WINDOW)
        halves = [abs(phasors(time, output, [f1], *half)[0]) for half in TWO_TONE_HALVES]
        drift_db = 20 * math.log10(halves[1] / halves[0])
        levels.append({
            "corner": corner, "level_dbm": level, "run": str(folder), "cpu_s": cpu_seconds(folder),
            "f1": tone1, "f2": tone2, "low": low, "high": high, "guard": guard, "drift_db": drift_db,
            "iip3_low": iip3_dbm(level, tone1, low), "iip3_high": iip3_dbm(level, tone2, high),
            "guard_low_db": guard_margin_db(low, guard), "guard_high_db": guard_margin_db(high, guard)})
    levels.sort(key=lambda row: row["level_dbm"])
    for lower, upper in zip(levels, levels[1:]):
        for side in ("low", "high"):
            lower[f"slope_{side}"] = im3_slope(lower["level_dbm"], lower[side],
                                               upper["level_dbm"], upper[side])
    return levels


def print_stages(rows, corner, level):
    """Where the desired tone loses its gain, at the blocker run nearest the corner's B1dB."""
    runs = [row for row in rows if row["corner"] == corner and row["kind"] == "blocker" and "gain_db" in row]
    reference = [row for row in rows if row["corner"] == corner and row["kind"] == "tone"
                 and row["level_dbm"] == DESIRED_DBM]
    nearest = min(runs, key=lambda row: abs(row["level_dbm"] - level))
    print(f"desired tone's loss along the I path at {corner}, blocker at {nearest['level_dbm']:g} dBm "
          f"(each node against the reference run, and the P side's swing)")
    for label, loss, least, greatest in stage_losses(Path(nearest["run"]), Path(reference[0]["run"])):
        print(f"  {label:14} {loss:6.2f} dB   {least:7.3f} to {greatest:7.3f} V")


def dbv(value):
    return 20 * math.log10(abs(value))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="build/linearity, holding the signoff sim outputs")
    arguments = parser.parse_args()
    base = arguments.folder

    rows = sweep_rows(base)
    if not rows:
        sys.exit(f"sweep: no tone or blocker runs under {base}")
    results = {}
    failures = 0
    for kind, name in (("blocker", "B1dB"), ("tone", "P1dB")):
        levels = {}
        lines = []
        for corner in CORNERS:
            if not any(row["corner"] == corner for row in rows):
                lines.append(f"{corner:10} not run")
                continue
            try:
                level, reference, _ = one_db(rows, corner, kind)
                levels[corner] = level
                lines.append(f"{corner:10} {level:7.2f}   small-signal gain {reference:.3f} dB")
            except MeasurementError as error:
                failures += 1
                lines.append(f"{corner:10} none: {error}")
        results[kind] = (levels, lines)

    with open(base / "sweep.csv", "w", newline="") as handle:
        fields = ["corner", "kind", "level_dbm", "early_db", "late_db", "gain_db", "loss_db", "cpu_s",
                  "refused", "run"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)

    print("Sweep runs: gain of the 27.00 GHz tone in two late windows, loss against the -50 dBm tone")
    print(f"{'corner':10} {'sweep':8} {'level':>6} {'early':>7} {'late':>7} {'loss':>6} {'cpu s':>6}  note")
    for row in sorted(rows, key=lambda r: (CORNERS.index(r["corner"]), r["kind"], r["level_dbm"])):
        early = f"{row['early_db']:7.3f}" if "early_db" in row else " " * 7
        late = f"{row['late_db']:7.3f}" if "late_db" in row else " " * 7
        loss = f"{row['loss_db']:6.2f}" if "loss_db" in row else " " * 6
        cpu = f"{row['cpu_s']:6.0f}" if "cpu_s" in row else " " * 6
        print(f"{row['corner']:10} {row['kind']:8} {row['level_dbm']:6g} {early} {late} {loss} {cpu}  "
              f"{row.get('refused', '')}")

    for kind, name in (("blocker", "B1dB"), ("tone", "P1dB")):
        levels, lines = results[kind]
        print(f"\n{name} (dBm)")
        print("\n".join(lines))
        if len(levels) == len(CORNERS):
            corner, worst = worst_level(levels)
            print(f"worst {worst:.2f} dBm at {corner}, guaranteed level {guaranteed_level(worst)} dBm")
            if kind == "blocker":
                print_stages(rows, corner, worst)
        else:
            failures += 1
            print("no worst corner: not every corner gave a figure")

    two_tone_folders = sorted(base.glob("two_tone/spec/sweep_two_tone/*_level_*"))
    if two_tone_folders:
        levels = two_tone(two_tone_folders)
        print("\nWhole-receiver two-tone at 28.50 and 28.60 GHz, output lines in dBV over 5-25 ns")
        print(f"{'level':>6} {'f1':>7} {'f2':>7} {'2f1-f2':>7} {'2f2-f1':>7} {'guard':>7} "
              f"{'g-lo':>5} {'g-hi':>5} {'IIP3lo':>7} {'IIP3hi':>7} {'s-lo':>5} {'s-hi':>5} {'drift':>6} {'cpu s':>6}")
        for row in levels:
            slope_low = f"{row['slope_low']:5.2f}" if "slope_low" in row else " " * 5
            slope_high = f"{row['slope_high']:5.2f}" if "slope_high" in row else " " * 5
            print(f"{row['level_dbm']:6g} {dbv(row['f1']):7.2f} {dbv(row['f2']):7.2f} {dbv(row['low']):7.2f} "
                  f"{dbv(row['high']):7.2f} {dbv(row['guard']):7.2f} {row['guard_low_db']:5.1f} "
                  f"{row['guard_high_db']:5.1f} {row['iip3_low']:7.2f} {row['iip3_high']:7.2f} "
                  f"{slope_low} {slope_high} {row['drift_db']:6.3f} {row['cpu_s']:6.0f}")
        for side in ("low", "high"):
            slopes = [row[f"slope_{side}"] for row in levels[:-1]]
            if slopes:
                leaves = slope_departure([row["level_dbm"] for row in levels], slopes)
                where = "never within the sweep" if leaves is None else f"from {leaves:g} dBm a tone"
                print(f"IM3 slope of the {side} product leaves 3 by more than 0.5 {where}")
        short = [f"{row['level_dbm']:g} dBm ({side})" for row in levels for side in ("low", "high")
                 if row[f"guard_{side}_db"] < GUARD_DB]
        print("guard less than 20 dB under the product at: " + (", ".join(short) if short else "no level"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
