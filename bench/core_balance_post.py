"""Balance of rx_core's I and Q paths, as the image share it leaves."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import IF_HZ, RF_WINDOW  # noqa: E402
from festoon.phasor import phasors, read_wrdata  # noqa: E402
from festoon.rf import iq_share  # noqa: E402


def main(folder):
    time, (oip, oin, oqp, oqn) = read_wrdata(os.path.join(folder, "core_balance.txt"), 4)
    start, stop = RF_WINDOW
    (v_i,) = phasors(time, oip - oin, [IF_HZ], start, stop)
    (v_q,) = phasors(time, oqp - oqn, [IF_HZ], start, stop)
    share, amplitude_db, phase_deg = iq_share(v_i, v_q)
    print(f"iq_amplitude_db = {amplitude_db:.4f}")
    print(f"iq_phase_deg = {phase_deg:.4f}")
    print(f"iq_share = {share:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"core_balance_post: {error}")
