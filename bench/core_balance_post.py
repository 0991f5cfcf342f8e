"""Balance of rx_core's matched halves: I against Q, and P against N in each path."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import IF_HZ, RF_WINDOW  # noqa: E402
from festoon.phasor import phasors, read_wrdata  # noqa: E402
from festoon.rf import pair_share  # noqa: E402


def main(folder):
    time, (oip, oin, oqp, oqn) = read_wrdata(os.path.join(folder, "core_balance.txt"), 4)
    start, stop = RF_WINDOW
    p_i, n_i = phasors(time, oip, [IF_HZ], start, stop)[0], phasors(time, oin, [IF_HZ], start, stop)[0]
    p_q, n_q = phasors(time, oqp, [IF_HZ], start, stop)[0], phasors(time, oqn, [IF_HZ], start, stop)[0]
    share, amplitude_db, phase_deg = pair_share(p_i - n_i, p_q - n_q)
    print(f"iq_amplitude_db = {amplitude_db:.4f}")
    print(f"iq_phase_deg = {phase_deg:.4f}")
    print(f"iq_share = {share:.5f}")

    # the N side is negated, so equal sides leave no share
    shares = [share]
    for path, positive, negative in (("i", p_i, n_i), ("q", p_q, n_q)):
        side_share, _, _ = pair_share(positive, -negative)
        shares.append(side_share)
        print(f"pn_share_{path} = {side_share:.5f}")
    print(f"share = {max(shares):.5f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"core_balance_post: {error}")
