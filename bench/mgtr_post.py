"""MGTR improvement: IF-chain IIP3 of the I path with auxiliary gates on less that with them off."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from if_iip3_post import LEVELS, print_gate  # noqa: E402

from festoon import MeasurementError  # noqa: E402
from festoon.bench import two_tone_run  # noqa: E402
from festoon.iip3 import counted_levels, gate_levels, two_tone_iip3_dbm  # noqa: E402


def main(folder, levels=LEVELS):
    intercept = {}
    for aux in (1, 0):
        lines = {level: two_tone_run(os.path.join(folder, f"aux{aux}_{-level:.0f}.txt"), level)
                 for level in levels}
        checks = gate_levels(lines)
        print_gate(f"aux{aux}", checks, lines)
        counted = counted_levels(checks, f"auxiliaries {'on' if aux else 'off'}")
        intercept[aux] = min(two_tone_iip3_dbm(level, lines[level]) for level in counted)
        print(f"iip3_aux{aux}_dbm = {intercept[aux]:.3f}")
    print(f"iip3_gain_db = {intercept[1] - intercept[0]:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"mgtr_post: {error}")
