"""Figures of the RF bench: least CG and IRR, largest S11 over 24, 27 and 30 GHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.bench import emf_of, rf_run  # noqa: E402

DESIRED = (24e9, 27e9, 30e9)
# last ns of 4 ns: the tanks have settled by 3 ns, and 1 ns more of lead
# moved no figure by more than 0.03 dB at tt
WINDOW = (3e-9, 4e-9)


def main(folder):
    emf = emf_of(-40.0, 50.0)
    gains, rejections, reflections = [], [], []
    for fdes in DESIRED:
        desired = rf_run(os.path.join(folder, f"rf_{fdes / 1e9:.0f}_0.txt"), fdes, fdes, emf, WINDOW)
        image = rf_run(os.path.join(folder, f"rf_{fdes / 1e9:.0f}_1.txt"), fdes - 4e9, fdes, emf,
                       WINDOW)
        gains.append(desired.cg_db)
        rejections.append(desired.cg_db - image.cg_db)
        reflections.append(desired.s11_db)
        print(f"rf_{fdes / 1e9:.0f}ghz_cg_db = {desired.cg_db:.3f}")
        print(f"rf_{fdes / 1e9:.0f}ghz_irr_db = {desired.cg_db - image.cg_db:.3f}")
        print(f"rf_{fdes / 1e9:.0f}ghz_s11_db = {desired.s11_db:.3f}")
    print(f"cg_db = {min(gains):.3f}")
    print(f"irr_db = {min(rejections):.3f}")
    print(f"s11_db = {max(reflections):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasurementError) as error:
        sys.exit(f"rf_post: {error}")
