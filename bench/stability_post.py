#!/usr/bin/env python3
"""Least mu factor of the IF1 stage in the core, differential and common mode."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from festoon import MeasurementError  # noqa: E402
from festoon.stability import least_mu, mixed_mode, mu_factor, read_sparameters  # noqa: E402

LOWEST_HZ = 0.1e9
HIGHEST_HZ = 300e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "stability_s.dat"
    try:
        frequency, s = read_sparameters(path, 4)
        if frequency[0] > LOWEST_HZ * 1.001 or frequency[-1] < HIGHEST_HZ * 0.999:
            raise MeasurementError(
                f"sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                f"not {LOWEST_HZ:.4g} to {HIGHEST_HZ:.4g} Hz")
        band = (frequency >= LOWEST_HZ * 0.999) & (frequency <= HIGHEST_HZ * 1.001)
        differential, common, _, _ = mixed_mode(s[band])
        mu = {"dm": mu_factor(differential), "cm": mu_factor(common)}
        worst_mode, worst = least_mu(mu)
        # A mu near 1 where the stage is nearly lossless is no hazard, so its
        # frequency and the transmission there are printed beside it.
        modes = {"dm": differential, "cm": common}
        where = int(np.argmin(mu[worst_mode]))
        worst_hz = frequency[band][where]
        s21_db = 20 * np.log10(max(abs(modes[worst_mode][where, 1, 0]), 1e-30))
    except MeasurementError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {worst:.4f}")
    print(f"mu_min_dm = {mu['dm'].min():.4f}")
    print(f"mu_min_cm = {mu['cm'].min():.4f}")
    print(f"mu_min_ghz = {worst_hz / 1e9:.2f}")
    print(f"mu_min_s21_db = {s21_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
