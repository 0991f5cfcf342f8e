"""Conversion gain of the whole IP at 27 GHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import emf_of, rf_run  # noqa: E402

if __name__ == "__main__":
    try:
        run = rf_run(os.path.join(os.environ["SIGNOFF_DIR"], "main.txt"), 27e9, 27e9,
                     emf_of(-40.0, 50.0))
    except (KeyError, MeasurementError) as error:
        sys.exit(f"main_post: {error}")
    print(f"cg_db = {run.cg_db:.3f}")
