"""Two-tone intercept, IM3 slope and passband flatness."""

from dataclasses import dataclass, field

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


# A level counts only where both products stand this far above the record's
# strongest empty bin, and their slope to another such level is near 3.
FLOOR_MARGIN_DB = 10.0
SLOPE_RANGE = (2.5, 3.5)


@dataclass
class LevelCheck:
    level: float
    margin_db: float
    slopes: dict = field(default_factory=dict)
    counted: bool = False
    reason: str = ""


def floor_margin_db(lines):
    """Weaker IM3 product over the strongest empty bin of the same record, in dB."""
    empty = lines.get("empty")
    if not empty:
        raise MeasurementError("two-tone record has no empty bins to set its floor")
    floor = max(_db20(value, "empty bin") if abs(value) > 0 else -400.0 for value in empty)
    weaker = min(_db20(lines["low"], "IM3 product (low)"), _db20(lines["high"], "IM3 product (high)"))
    return weaker - floor


def gate_levels(runs):
    """Which levels of a two-tone run count, with the reason for each that does not.

    runs maps each input level in dBm to its record's lines (low, high and
    empty). A level counts where both products clear the floor by
    FLOOR_MARGIN_DB and each product's slope to another level that clears it
    too lies within SLOPE_RANGE.
    """
    if len(runs) < 2:
        raise MeasurementError("the floor and slope gate needs two levels")
    checks = {level: LevelCheck(level, floor_margin_db(lines)) for level, lines in runs.items()}
    clear = sorted(level for level, check in checks.items() if check.margin_db >= FLOOR_MARGIN_DB)
    for level, check in checks.items():
        if level not in clear:
            check.reason = (f"IM3 products {check.margin_db:.1f} dB above the empty bins, "
                            f"{FLOOR_MARGIN_DB:.0f} dB needed")
            continue
        for other in clear:
            if other == level:
                continue
            low, high = sorted((level, other))
            slopes = {product: im3_slope(low, runs[low][product], high, runs[high][product])
                      for product in ("low", "high")}
            check.slopes[other] = slopes
            if all(SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1] for value in slopes.values()):
                check.counted = True
        if not check.counted:
            if check.slopes:
                shown = "; ".join(f"to {other:g} dBm {s['low']:.2f} and {s['high']:.2f}"
                                  for other, s in check.slopes.items())
                check.reason = f"IM3 slopes {shown}, outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}"
            else:
                check.reason = "no other level clears the floor to give a slope"
    return [checks[level] for level in sorted(checks)]


def counted_levels(checks, what):
    """Levels that count, or an error that says why none does."""
    counted = [check.level for check in checks if check.counted]
    if not counted:
        reasons = "; ".join(f"{check.level:g} dBm: {check.reason}" for check in checks)
        raise MeasurementError(f"{what}: no level counts ({reasons})")
    return counted
