"""Test-mode gain against the in-circuit IF gain of each path."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from festoon import MeasurementError  # noqa: E402
from festoon.bench import IF_HZ, RF_WINDOW  # noqa: E402
from festoon.phasor import phasors, read_wrdata  # noqa: E402
from festoon.rf import largest_abs_difference, path_gains  # noqa: E402


def if_phasor(time, signal):
    return phasors(time, signal, [IF_HZ], *RF_WINDOW)[0]


def main(folder):
    v_out, v_i, v_q = [], [], []
    for image in (0, 1):
        time, (out_p, out_n, ip, in_, qp, qn) = read_wrdata(
            os.path.join(folder, f"normal_{image}.txt"), 6)
        v_out.append(if_phasor(time, out_p - out_n))
        v_i.append(if_phasor(time, ip - in_))
        v_q.append(if_phasor(time, qp - qn))
    h_i, h_q = path_gains(v_i, v_q, v_out)

    differences = []
    for number, path, h in ((1, "i", h_i), (2, "q", h_q)):
        time, (out_p, out_n, emf_p, emf_n) = read_wrdata(os.path.join(folder, f"test_{number}.txt"), 4)
        test_gain = abs(if_phasor(time, out_p - out_n)) / abs(if_phasor(time, emf_p - emf_n))
        delta = 20 * np.log10(test_gain / abs(h))
        differences.append(delta)
        print(f"if_gain_{path}_db = {20 * np.log10(abs(h)):.3f}")
        print(f"test_gain_{path}_db = {20 * np.log10(test_gain):.3f}")
        print(f"delta_{path}_db = {delta:.3f}")
    print(f"delta_db = {largest_abs_difference(differences):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"testgain_post: {error}")
