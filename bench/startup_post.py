#!/usr/bin/env python3
"""Start-up figures of the bias generator from the startup bench's records."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from festoon import MeasurementError  # noqa: E402
from festoon.phasor import read_wrdata  # noqa: E402
from festoon.settle import check_within, latest_of_ramps, read_print, sum_units  # noqa: E402

BIASES = ["vbm", "vbm2", "vba1", "vba2", "vba3", "vb2a1", "vb2a2", "vb2a3", "vbc", "vbmi", "vbmq"]

# label, record, ramp end and run end of each transient
RAMPS = [
    ("10 us", "startup_wave_10us.txt", 10e-6, 60e-6),
    ("100 ns", "startup_wave_100ns.txt", 100e-9, 40e-6),
]

# units of the constant-gm branch device
CGM_UNITS = [f"@n.xdut.xnc2{unit}.nsg13_lv_nmos[ids]" for unit in "abcd"]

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
        if missing:
            raise MeasurementError(f"reference lacks {missing}")
        current = sum_units(reference, CGM_UNITS)
        cgm = check_within("constant-gm current", current, CGM_DESIGN, CGM_LOW, CGM_HIGH)

        references = {name: reference[name] for name in BIASES}
        records = []
        for label, record, ramp_end, run_end in RAMPS:
            time, waves = read_wrdata(os.path.join(folder, record), len(BIASES))
            if time[-1] < run_end * (1 - 1e-6):
                raise MeasurementError(f"{record} stops at {time[-1]:.4g} s, before {run_end:g} s")
            records.append((label, time, dict(zip(BIASES, waves)), ramp_end))
        ramp, worst, seconds = latest_of_ramps(records, references)
    except MeasurementError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {seconds * 1e6:.4g}")
    print(f"cgm_ua = {cgm * 1e6:.4g}")
    print(f"vbcas_v = {reference['vbc']:.4g}")
    print(f"iref_pin_v = {reference['iref_pin']:.4g}")
    print(f"startup_post: latest node {worst} after the {ramp} ramp", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
