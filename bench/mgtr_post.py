"""MGTR improvement: IF-chain IIP3 of the I path with auxiliary gates on less that with them off."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import two_tone_run  # noqa: E402
from festoon.iip3 import im3_slope, two_tone_iip3_dbm  # noqa: E402

LEVELS = (-40.0, -30.0)


def main(folder):
    intercept = {}
    for aux in (1, 0):
        lines = {level: two_tone_run(os.path.join(folder, f"aux{aux}_{-level:.0f}.txt"), level)
                 for level in LEVELS}
        intercept[aux] = min(two_tone_iip3_dbm(level, lines[level]) for level in LEVELS)
        print(f"iip3_aux{aux}_dbm = {intercept[aux]:.3f}")
        for product in ("low", "high"):
            slope = im3_slope(LEVELS[0], lines[LEVELS[0]][product], LEVELS[1], lines[LEVELS[1]][product])
            print(f"im3_slope_aux{aux}_{product} = {slope:.3f}")
    print(f"iip3_gain_db = {intercept[1] - intercept[0]:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"mgtr_post: {error}")
