#!/usr/bin/env python3
"""Draws the datasheet's blocker curve from the linearity sweep's table."""

import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def read_sweep(path):
    """Per corner: the small-signal gain and the settled (level, gain) points of the blocker sweep."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"blocker_curve: cannot read {path}: {error}")
    if not rows or "kind" not in rows[0]:
        sys.exit(f"blocker_curve: {path} holds no sweep table")
    curves = {}
    for row in rows:
        corner = row["corner"]
        if corner not in CORNERS:
            sys.exit(f"blocker_curve: unknown corner {corner!r}")
        curve = curves.setdefault(corner, {"reference": None, "points": [], "refused": []})
        level = float(row["level_dbm"])
        if row["kind"] == "tone" and level == -50.0 and row["gain_db"]:
            curve["reference"] = float(row["gain_db"])
        elif row["kind"] == "blocker":
            if row["gain_db"]:
                curve["points"].append((level, float(row["gain_db"])))
            elif row["late_db"]:
                curve["refused"].append((level, float(row["late_db"])))
    for corner, curve in curves.items():
        if curve["reference"] is None or not curve["points"]:
            sys.exit(f"blocker_curve: {corner} has no reference or no settled blocker point")
        if not all(math.isfinite(gain) for _, gain in curve["points"]):
            sys.exit(f"blocker_curve: {corner} holds a gain that is not finite")
        curve["points"].sort()
    return curves


def draw(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in CORNERS:
        if corner not in curves:
            continue
        curve = curves[corner]
        levels = [level for level, _ in curve["points"]]
        gains = [gain for _, gain in curve["points"]]
        line, = axes.plot(levels, gains, marker="o", label=corner)
        # 1 dB under the corner's own gain with no blocker
        axes.axhline(curve["reference"] - 1.0, color=line.get_color(), linestyle=":", linewidth=0.8)
        for level, gain in curve["refused"]:
            axes.plot(level, gain, marker="x", color=line.get_color(), linestyle="none")
    axes.set_xlabel("blocker at 27.20 GHz (dBm)")
    axes.set_ylabel("gain of the -50 dBm tone at 27.00 GHz (dB)")
    axes.grid(True, linewidth=0.5)
    axes.legend(title="corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path, help="sweep.csv of make linearity")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()
    draw(read_sweep(arguments.table), arguments.png)


if __name__ == "__main__":
    main()
