"""Compression, blocker desensitization and the settled-gain check."""

import math

import numpy as np

from festoon import MeasurementError
from festoon.bench import emf_of
from festoon.iip3 import im3_slope
from festoon.phasor import check_whole_periods, phasors, read_wrdata
from festoon.rf import conversion_gain_db

DESIRED_DBM = -50.0
RF_HZ, BLOCKER_HZ, IF_HZ = 27.0e9, 27.2e9, 2.0e9
# Every line of a tone and a blocker 200 MHz apart falls on the first grid,
# of a tone alone on the second. Each run is read over two spans late in the
# run. A blocker run's span is 15 ns: 10 ns fits, so that the fit can tell the
# lines apart, averaged over starts one beat period (5 ns) apart.
BLOCKER_LINES = [k * 0.2e9 for k in range(1, 31)]
TONE_LINES = [k * 2.0e9 for k in range(1, 4)]
BLOCKER_FIT = 10e-9
BLOCKER_BEAT = 5e-9
BLOCKER_WINDOWS = ((1.25e-9, 16.25e-9), (5e-9, 20e-9))
TONE_WINDOWS = ((4e-9, 6e-9), (6e-9, 8e-9))
# starts of the averaged fits across one beat period
BEAT_STEPS = 8

# gain may move this much between the two late windows of a settled run
SETTLED_DB = 0.1
# the source's tone must read within this share of the EMF asked for
EMF_TOLERANCE = 0.02


def _finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite ({value})")
    return value


# the fit is refused past this condition number of its basis
FIT_CONDITION = 1e4


def envelope_phasors(time, signal, frequencies, start, stop, lines, order=1, step=2e-12):
    """Phasors at the window's centre, each line fitted with a polynomial envelope.

    A strong line whose amplitude still ramps inside the window leaks into its
    neighbours' bins in a plain DFT (a 2 % ramp on a blocker 40 dB over the
    desired tone moves the desired tone by about 1 dB). Fitting each line of
    `lines` (and DC) with an envelope of this order takes the ramp out. Every
    line must make whole periods in the window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal differ in shape")
    if start < time[0] - 1e-18 or stop > time[-1] + 1e-18 or stop <= start:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    missing = [f for f in frequencies if not any(abs(f - line) < 1.0 for line in lines)]
    if missing:
        raise MeasurementError(f"frequencies {missing} are not among the fitted lines")
    duration = stop - start
    check_whole_periods(lines, duration)
    points = int(round(duration / step))
    if points < 8 * max(lines) * duration:
        raise MeasurementError(f"a step of {step:g} s cannot resolve {max(lines):.6g} Hz")

    grid = start + duration * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    tau = 2.0 * (grid - start) / duration - 1.0
    envelopes = [np.polynomial.legendre.Legendre.basis(k)(tau) for k in range(order + 1)]
    columns = list(envelopes)
    for line in lines:
        cosine, sine = np.cos(2 * np.pi * line * grid), np.sin(2 * np.pi * line * grid)
        for envelope in envelopes:
            columns.extend((envelope * cosine, -envelope * sine))
    basis = np.array(columns).T
    condition = np.linalg.cond(basis)
    if not condition < FIT_CONDITION:
        raise MeasurementError(
            f"envelope fit of order {order} over {duration:.6g} s is ill-conditioned ({condition:.3g})")
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    centre = [np.polynomial.legendre.Legendre.basis(k)(0.0) for k in range(order + 1)]
    result = []
    for frequency in frequencies:
        index = min(range(len(lines)), key=lambda k: abs(lines[k] - frequency))
        first = order + 1 + 2 * (order + 1) * index
        value = 0j
        for k in range(order + 1):
            value += centre[k] * complex(coefficients[first + 2 * k], coefficients[first + 2 * k + 1])
        result.append(value)
    return np.array(result)


def beat_averaged_phasors(time, signal, frequencies, start, stop, lines, fit=BLOCKER_FIT,
                          steps=BEAT_STEPS):
    """Envelope-fitted phasors averaged over fits whose starts step evenly across stop - start - fit.

    With a blocker 37 dB over the desired tone at the output, what is left of
    the blocker after a linear envelope fit still leaks into the tone's bin,
    and the leak turns with the fit's start at the beat frequency. Averaging
    over one beat period of starts cancels it (a tapered window, in effect).
    """
    span = stop - start - fit
    if span <= 0 or steps < 2:
        raise MeasurementError(f"a {stop - start:.6g} s span holds no room to step a {fit:.6g} s fit")
    total = np.zeros(len(frequencies), dtype=complex)
    for k in range(steps):
        first = start + span * k / steps
        total += envelope_phasors(time, signal, frequencies, first, first + fit, lines)
    return total / steps


def tone_gain_db(time, emf, output, rf_hz, if_hz, window, emf_expected, lines,
                 load_ohm=100.0, source_ohm=50.0):
    """Conversion gain of one tone over one window, from the IF output and the source's own EMF.

    The output is read by an envelope fit over `lines`, so that a blocker
    still settling beside the tone cannot leak into its bin. The gain is taken
    against the EMF the source was set to, after the record's EMF is checked
    against it: a 27 GHz tone resampled from a 2 ps record reads up to 0.08 dB
    low, depending on how the grid falls on the samples.
    """
    (v_emf,) = phasors(time, emf, [rf_hz], *window)
    if abs(abs(v_emf) - emf_expected) > EMF_TOLERANCE * emf_expected:
        raise MeasurementError(
            f"source tone at {rf_hz:.6g} Hz reads {abs(v_emf):.4g} V, expected {emf_expected:.4g} V")
    if window[1] - window[0] > BLOCKER_FIT:
        (v_if,) = beat_averaged_phasors(time, output, [if_hz], *window, lines)
    else:
        (v_if,) = envelope_phasors(time, output, [if_hz], *window, lines)
    return float(conversion_gain_db(v_if, load_ohm, emf_expected, source_ohm))


def settled_gain_db(early_db, late_db, tolerance_db=SETTLED_DB):
    """The late window's gain, if it lies within tolerance of the early window's."""
    early_db = _finite(early_db, "early gain")
    late_db = _finite(late_db, "late gain")
    if abs(late_db - early_db) > tolerance_db:
        raise MeasurementError(
            f"gain moved {late_db - early_db:+.3f} dB between the late windows, "
            f"more than {tolerance_db:g} dB, so the run has not settled")
    return late_db


def gain_loss_db(reference_db, gain_db):
    """Gain lost against the small-signal reference, positive when the gain falls."""
    return _finite(reference_db, "reference gain") - _finite(gain_db, "gain")


def one_db_point(levels_dbm, gains_db, reference_db, loss_db=1.0, max_step_db=3.0):
    """Input level at which the gain first falls loss_db under reference, interpolated in dB.

    Serves both the input compression point (the tone's own level) and B1dB
    (the blocker's level against the desired tone's gain). The two levels
    around the point may lie at most max_step_db apart.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise MeasurementError("levels and gains must be equal lists of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a level or gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    losses = _finite(reference_db, "reference gain") - gains
    beyond = np.flatnonzero(losses >= loss_db)
    if beyond.size == 0:
        raise MeasurementError(
            f"at most {losses.max():.2f} dB lost up to {levels[-1]:g} dBm, "
            f"no {loss_db:g} dB point in the sweep")
    first = beyond[0]
    if first == 0:
        raise MeasurementError(f"already {losses[0]:.2f} dB lost at the lowest level {levels[0]:g} dBm")
    low, high = first - 1, first
    if levels[high] - levels[low] > max_step_db + 1e-9:
        raise MeasurementError(
            f"the point lies between {levels[low]:g} and {levels[high]:g} dBm, "
            f"more than {max_step_db:g} dB apart")
    fraction = (loss_db - losses[low]) / (losses[high] - losses[low])
    return float(levels[low] + fraction * (levels[high] - levels[low]))


def worst_level(levels_by_corner):
    """The corner with the lowest level, as (corner, level)."""
    if not levels_by_corner:
        raise MeasurementError("no corners to judge")
    worst = None
    for corner, level in levels_by_corner.items():
        level = _finite(level, f"level at {corner}")
        if worst is None or level < worst[1]:
            worst = (corner, level)
    return worst


def guaranteed_level(worst_dbm, margin_db=1.0):
    """The worst corner's level less the margin, rounded down to a whole dB."""
    return int(math.floor(_finite(worst_dbm, "worst level") - margin_db + 1e-9))


def im3_slopes(levels_dbm, products):
    """dB/dB of the IM3 product between each pair of neighbouring levels."""
    if len(levels_dbm) != len(products) or len(levels_dbm) < 2:
        raise MeasurementError("slopes need equal lists of two or more levels and products")
    return [im3_slope(levels_dbm[k], products[k], levels_dbm[k + 1], products[k + 1])
            for k in range(len(levels_dbm) - 1)]


def slope_departure(levels_dbm, slopes, nominal=3.0, tolerance=0.5):
    """The lower level of the first step whose slope leaves nominal by more than tolerance.

    None when every step holds.
    """
    if len(slopes) != len(levels_dbm) - 1 or not slopes:
        raise MeasurementError("one slope is needed between each pair of levels")
    for level, slope in zip(levels_dbm, slopes):
        if abs(_finite(slope, f"slope from {level} dBm") - nominal) > tolerance:
            return float(level)
    return None


def guard_margin_db(product, guard):
    """How far the guard bin sits under the product, in dB."""
    product, guard = abs(product), abs(guard)
    if not (math.isfinite(product) and math.isfinite(guard)) or product <= 0 or guard <= 0:
        raise MeasurementError(f"product {product} or guard {guard} has no usable amplitude")
    return float(20.0 * math.log10(product / guard))


def run_gains(path, tone_dbm, blocker_dbm=None, vectors=4):
    """Gain of the 27.00 GHz tone in both late windows of one run.

    The record holds rf_emf, rf_tone2 (the blocker's own source), if_p and
    if_n first; the tone's EMF is their difference.
    """
    time, columns = read_wrdata(path, vectors)
    emf_total, emf_blocker, out_p, out_n = columns[:4]
    if blocker_dbm is None:
        lines, windows = TONE_LINES, TONE_WINDOWS
    else:
        lines, windows = BLOCKER_LINES, BLOCKER_WINDOWS
        (v_blocker,) = phasors(time, emf_blocker, [BLOCKER_HZ], *windows[1])
        expected = emf_of(blocker_dbm, 50.0)
        if abs(abs(v_blocker) - expected) > EMF_TOLERANCE * expected:
            raise MeasurementError(f"{path}: blocker reads {abs(v_blocker):.4g} V, expected {expected:.4g} V")
    return [tone_gain_db(time, emf_total - emf_blocker, out_p - out_n, RF_HZ, IF_HZ, window,
                         emf_of(tone_dbm, 50.0), lines) for window in windows]
