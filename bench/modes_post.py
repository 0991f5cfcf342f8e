#!/usr/bin/env python3
"""Mode figures of the controller, test path and monitor from the modes bench's record."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from festoon import MeasurementError  # noqa: E402
from festoon.modes import PINS, walk  # noqa: E402
from festoon.phasor import read_wrdata  # noqa: E402

NODES = ["vbm", "vba1", "vba2", "vba3", "vb2a1", "vb2a2", "vb2a3", "vbc", "vbmi", "vbmq", "mon", "iip", "iin", "qip", "qin",
         "vdd"]
TESTER = 0.1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = PINS + NODES
    try:
        time, waves = read_wrdata(os.path.join(folder, "modes_wave.txt"), len(names))
        signals = dict(zip(names, waves))
        vdd = float(signals.pop("vdd")[-1])
        errors, worst, steps = walk(time, signals, vdd, TESTER)
    except MeasurementError as error:
        print(f"modes_post: {error}", file=sys.stderr)
        return 1
    for text in errors:
        print(f"modes_post: {text}", file=sys.stderr)
    print(f"mon_error_mv = {worst * 1e3:.4g}")
    print(f"mode_errors = {len(errors)}")
    print(f"mode_steps = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
