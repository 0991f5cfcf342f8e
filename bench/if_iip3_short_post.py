"""IF-chain IIP3 of if_iip3_short's one level, plain and referred through the passband."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from if_iip3_post import main  # noqa: E402

from festoon import MeasurementError  # noqa: E402

LEVEL = -30.0


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], (LEVEL,))
    except (KeyError, MeasurementError) as error:
        sys.exit(f"if_iip3_short_post: {error}")
