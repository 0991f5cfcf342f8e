"""Two-tone intercept, IM3 slope and passband flatness."""

import numpy as np

from festoon import MeasurementError


def _db20(value, what):
    magnitude = abs(value)
    if not np.isfinite(magnitude) or magnitude <= 0:
        raise MeasurementError(f"{what} has no usable amplitude ({value})")
    return 20.0 * np.log10(magnitude)


def iip3_dbm(p_in_dbm, fundamental, intermod):
    """P_in + (P_fund - P_IM3) / 2 from output phasors of one tone and one product."""
    return p_in_dbm + (_db20(fundamental, "fundamental") - _db20(intermod, "IM3 product")) / 2.0


def two_tone_iip3_dbm(p_in_dbm, lines):
    """Lowest IIP3 of both IM3 products.

    lines maps 'f1', 'f2', 'low' (2 f1 - f2) and 'high' (2 f2 - f1) to output
    phasors; each product is taken against its neighbouring tone.
    """
    missing = {"f1", "f2", "low", "high"} - set(lines)
    if missing:
        raise MeasurementError(f"two-tone record lacks {sorted(missing)}")
    return min(iip3_dbm(p_in_dbm, lines["f1"], lines["low"]),
               iip3_dbm(p_in_dbm, lines["f2"], lines["high"]))


def referred_iip3_dbm(p_in_dbm, lines, gain_at):
    """Lowest IIP3 of both IM3 products, each line referred to the input.

    gain_at maps the four frequencies 2 f1 - f2, f1, f2 and 2 f2 - f1, in
    ascending order, to the chain's gain. A passband that attenuates the
    products more than the tones lowers this figure by half the difference,
    where the plain one would rise by as much.
    """
    missing = {"f1", "f2", "low", "high"} - set(lines)
    if missing:
        raise MeasurementError(f"two-tone record lacks {sorted(missing)}")
    if len(gain_at) != 4:
        raise MeasurementError("referring needs the gains at four frequencies")
    low_hz, f1_hz, f2_hz, high_hz = sorted(gain_at)
    gains = {name: gain_at[hz] for name, hz in
             (("low", low_hz), ("f1", f1_hz), ("f2", f2_hz), ("high", high_hz))}
    for name, gain in gains.items():
        _db20(gain, f"gain at the {name} line")
    referred = {name: lines[name] / gains[name] for name in gains}
    return two_tone_iip3_dbm(p_in_dbm, referred)


def im3_slope(p_in_low_dbm, im3_low, p_in_high_dbm, im3_high):
    """dB of IM3 per dB of input between two levels (3 for a cubic product)."""
    step = p_in_high_dbm - p_in_low_dbm
    if step <= 0:
        raise MeasurementError("the second level must be the higher one")
    return (_db20(im3_high, "IM3 at the high level") - _db20(im3_low, "IM3 at the low level")) / step


def flatness_db(gain_at):
    """Largest departure of the gain at the IM3 frequencies from the tones' mean gain.

    gain_at maps the four frequencies, in ascending order 2 f1 - f2, f1, f2,
    2 f2 - f1, to complex or real gains.
    """
    if len(gain_at) != 4:
        raise MeasurementError("flatness needs the gains at four frequencies")
    frequencies = sorted(gain_at)
    db = [_db20(gain_at[f], f"gain at {f:.6g} Hz") for f in frequencies]
    tones = (db[1] + db[2]) / 2.0
    return max(abs(db[0] - tones), abs(db[3] - tones))
