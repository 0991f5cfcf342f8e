#!/usr/bin/env python3
"""Start-up figures of the bias generator from the startup bench's records."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from festoon import MeasurementError  # noqa: E402
from festoon.phasor import read_wrdata  # noqa: E402
from festoon.settle import check_within, latest_settle, read_print  # noqa: E402

BIASES = ["vbm", "vbm2", "vba1", "vba2", "vba3", "vbc", "vbmi", "vbmq"]
RAMP_END = 10e-6
RUN_END = 60e-6

# The constant-gm branch carries 20 uA at typical. Its corners and the
# temperature range stay within 0.5 to 1.6 times that, while the zero-current
# state carries almost nothing.
CGM_DESIGN = 20e-6
CGM_LOW, CGM_HIGH = 0.5, 1.6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        reference = read_print(os.path.join(folder, "startup_reference.txt"))
        missing = [name for name in BIASES + ["iref_pin", "vbc"] if name not in reference]
        current = [value for name, value in reference.items() if name.endswith("[ids]")]
        if missing or len(current) != 1:
            raise MeasurementError(f"reference lacks {missing or 'the constant-gm current'}")
        cgm = check_within("constant-gm current", current[0], CGM_DESIGN, CGM_LOW, CGM_HIGH)

        time, waves = read_wrdata(os.path.join(folder, "startup_wave.txt"), len(BIASES))
        if time[-1] < RUN_END * (1 - 1e-6):
            raise MeasurementError(f"record stops at {time[-1]:.4g} s, before {RUN_END:g} s")
        signals = dict(zip(BIASES, waves))
        references = {name: reference[name] for name in BIASES}
        worst, seconds = latest_settle(time, signals, references, RAMP_END)
    except MeasurementError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {seconds * 1e6:.4g}")
    print(f"cgm_ua = {cgm * 1e6:.4g}")
    print(f"vbcas_v = {reference['vbc']:.4g}")
    print(f"iref_pin_v = {reference['iref_pin']:.4g}")
    print(f"startup_post: latest node {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
