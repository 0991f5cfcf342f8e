"""Desired gain loss beside the guaranteed blocker, and compression at the guaranteed level."""

import os
import re
import sys
from pathlib import Path

# one BLAS thread, since the fits are small and the cores run ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from festoon import MeasurementError  # noqa: E402
from festoon.large_signal import DESIRED_DBM, gain_loss_db, run_gains, settled_gain_db  # noqa: E402

LEVELS = re.compile(r"^\.param b1db_guaranteed=(-?\d+) p1db_guaranteed=(-?\d+)\s*$", re.MULTILINE)


def guaranteed_levels(deck):
    """The two levels as the deck sets them, so that the source check reads the same numbers."""
    matches = LEVELS.findall(deck.read_text())
    if len(matches) != 1:
        raise MeasurementError(f"{deck}: no single line setting both guaranteed levels")
    blocker, compression = matches[0]
    return float(blocker), float(compression)


def settled(path, tone_dbm, blocker_dbm=None):
    try:
        return settled_gain_db(*run_gains(path, tone_dbm, blocker_dbm))
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from error


if __name__ == "__main__":
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        blocker_dbm, compression_dbm = guaranteed_levels(ROOT / "bench/blocker.sp")
        reference = settled(work / "blocker_reference.txt", DESIRED_DBM)
        desired = settled(work / "blocker_desired.txt", DESIRED_DBM, blocker_dbm)
        compressed = settled(work / "blocker_compression.txt", compression_dbm)
    except (KeyError, MeasurementError) as error:
        sys.exit(f"blocker_post: {error}")
    print(f"reference_gain_db = {reference:.3f}")
    print(f"desired_loss_db = {gain_loss_db(reference, desired):.3f}")
    print(f"compression_db = {gain_loss_db(reference, compressed):.3f}")
