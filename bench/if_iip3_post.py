"""IF-chain IIP3 in test mode, plain and referred through the passband, with the IM3 slope."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import ac_gains, two_tone_run  # noqa: E402
from festoon.iip3 import flatness_db, im3_slope, referred_iip3_dbm, two_tone_iip3_dbm  # noqa: E402

LEVELS = (-40.0, -30.0)
FLATNESS_HZ = (1.85e9, 1.95e9, 2.05e9, 2.15e9)


def main(folder):
    intercepts, flatness = [], []
    for number, path in ((1, "i"), (2, "q")):
        lines = {level: two_tone_run(os.path.join(folder, f"tone_{number}_{-level:.0f}.txt"), level)
                 for level in LEVELS}
        gains = ac_gains(os.path.join(folder, f"ac_{number}.txt"), FLATNESS_HZ)
        for level in LEVELS:
            plain = two_tone_iip3_dbm(level, lines[level])
            referred = referred_iip3_dbm(level, lines[level], gains)
            intercepts.append(min(plain, referred))
            print(f"iip3_{path}_{-level:.0f}_dbm = {plain:.3f}")
            print(f"iip3_{path}_{-level:.0f}_referred_dbm = {referred:.3f}")
        for product in ("low", "high"):
            slope = im3_slope(LEVELS[0], lines[LEVELS[0]][product], LEVELS[1], lines[LEVELS[1]][product])
            print(f"im3_slope_{path}_{product} = {slope:.3f}")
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
