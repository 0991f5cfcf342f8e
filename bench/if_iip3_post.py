"""IF-chain IIP3 in test mode, plain and referred through the passband, from the levels that clear the floor and slope gate."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import ac_gains, two_tone_run  # noqa: E402
from festoon.iip3 import (counted_levels, flatness_db, gate_levels, im3_slope, referred_iip3_dbm,  # noqa: E402
                          two_tone_iip3_dbm)

LEVELS = (-34.0, -30.0)
FLATNESS_HZ = (1.85e9, 1.95e9, 2.05e9, 2.15e9)


def print_gate(prefix, checks, lines):
    """Each level's margin over the empty bins, the slopes between levels and what counted."""
    levels = [check.level for check in checks]
    for check in checks:
        tag = f"{prefix}_{-check.level:.0f}"
        print(f"floor_margin_{tag}_db = {check.margin_db:.3f}")
        print(f"counted_{tag} = {int(check.counted)}")
        if not check.counted:
            print(f"{prefix} at {check.level:g} dBm not counted: {check.reason}", file=sys.stderr)
    for low, high in zip(levels, levels[1:]):
        for product in ("low", "high"):
            slope = im3_slope(low, lines[low][product], high, lines[high][product])
            print(f"im3_slope_{prefix}_{product} = {slope:.3f}")


def main(folder, levels=LEVELS):
    intercepts, flatness = [], []
    for number, path in ((1, "i"), (2, "q")):
        lines = {level: two_tone_run(os.path.join(folder, f"tone_{number}_{-level:.0f}.txt"), level)
                 for level in levels}
        checks = gate_levels(lines)
        print_gate(path, checks, lines)
        gains = ac_gains(os.path.join(folder, f"ac_{number}.txt"), FLATNESS_HZ)
        for level in levels:
            plain = two_tone_iip3_dbm(level, lines[level])
            referred = referred_iip3_dbm(level, lines[level], gains)
            print(f"iip3_{path}_{-level:.0f}_dbm = {plain:.3f}")
            print(f"iip3_{path}_{-level:.0f}_referred_dbm = {referred:.3f}")
        for level in counted_levels(checks, f"path {path.upper()}"):
            intercepts.append(min(two_tone_iip3_dbm(level, lines[level]),
                                  referred_iip3_dbm(level, lines[level], gains)))
        value = flatness_db(gains)
        flatness.append(value)
        print(f"flatness_{path}_db = {value:.3f}")
    print(f"iip3_dbm = {min(intercepts):.3f}")
    print(f"flatness_db = {max(flatness):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"if_iip3_post: {error}")
