"""Two-tone lines read through a slow gain drift.

With the LO on, the receiver's gain keeps drifting for tens of ns while the
IF coupling networks settle, and a plain DFT spreads each tone's drift into
its neighbouring bins, on top of the IM3 products. Here both tones ride on
one complex gain that is a low-order polynomial in time, fitted by least
squares jointly with constant lines on the other bins near the tones (the
products among them). Tones 100 MHz apart in a 20 ns window sit two bins
apart, and the bin midway between them holds no product of the tones or the
LO, so whatever the fit leaves there (the guard) is drift it did not follow.
"""

from dataclasses import dataclass

import numpy as np

from festoon import MeasurementError
from festoon.phasor import check_whole_periods

ORDER = 1
# refinements of the tones and their shared gain drift
PASSES = 4
GUARD_MARGIN_DB = 20.0
# free and product bins fitted as constant lines, each side of the tone pair
SIDE_BINS = 2


@dataclass
class TwoTone:
    """Phasors of one two-tone record: tones as window means, the rest as constant lines."""
    f1: complex
    f2: complex
    low: complex
    high: complex
    guard: complex
    frequencies: dict
    drift: np.ndarray
    residual: float

    def lines(self):
        return {"f1": self.f1, "f2": self.f2, "low": self.low, "high": self.high}


def _window(time, signal, start, stop, highest):
    """The record's own points over [start, stop] and their trapezoid weights.

    The points are used as the simulator left them, because resampling a
    record that holds the LO mixes the LO's interpolation error down onto
    the IF bins.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal differ in shape")
    if time.size < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasurementError("record is empty or holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("record's time does not rise")
    duration = stop - start
    edge = 1e-6 * duration
    if start < time[0] - edge or stop > time[-1] + edge or stop <= start:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time >= start - edge) & (time <= stop + edge)
    times, samples = time[inside], signal[inside]
    largest = np.max(np.diff(times)) if times.size > 1 else duration
    if times.size < 16 or largest > 1.0 / (4.0 * highest):
        raise MeasurementError(
            f"{times.size} points, {largest:.3g} s apart at most, cannot resolve "
            f"{highest:.6g} Hz over {duration:.6g} s")
    steps = np.diff(times)
    weights = np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2.0
    return times, samples, weights / duration


def fit_lines(time, signal, start, stop, tones, lines, order=ORDER, passes=PASSES):
    """Tones through one drifting gain, and constant lines, fitted over [start, stop].

    The record is taken as Re[g(t) sum A_k exp(j w_k t)] + sum of constant
    lines + a drifting level, where g is a complex polynomial of the given
    order in time, its window mean 1, and is shared by every tone, since the
    drift is the receiver's gain. The product of g and the tones is linear
    in g once the tones are known, so the tones and g are refined in turn.
    Returns (tone phasors as window means, line phasors, g's coefficients
    on Legendre polynomials from the first, rms residual over rms signal).
    A phasor A exp(j p) stands for A cos(2 pi f t + p), t the simulator's
    time, as in festoon.phasor.
    """
    tones, lines = list(tones), list(lines)
    frequencies = tones + lines
    if not tones or len(set(frequencies)) != len(frequencies):
        raise MeasurementError("tones and lines must be distinct and at least one tone given")
    if not isinstance(order, int) or order < 0:
        raise MeasurementError(f"gain drift order {order!r} is not a whole number")
    check_whole_periods(frequencies, stop - start)
    grid, samples, weights = _window(time, signal, start, stop, max(frequencies))
    scale = np.sqrt(np.sum(weights * samples ** 2))
    if not scale > 0:
        raise MeasurementError("record is zero over the window")
    root = np.sqrt(weights)
    samples = root * samples / scale

    # Legendre polynomials on the window keep the columns well conditioned,
    # and every one but the zeroth has a zero mean.
    normalized = 2.0 * (grid - start) / (stop - start) - 1.0
    legendre = np.polynomial.legendre.legvander(normalized, order)
    carriers = np.exp(2j * np.pi * np.outer(grid, frequencies))
    fixed = []
    for index in range(len(frequencies)):
        fixed.extend((carriers[:, index].real, -carriers[:, index].imag))
    fixed.extend(legendre[:, k] for k in range(order + 1))
    fixed = root[:, None] * np.column_stack(fixed)

    drift = np.zeros(order, dtype=complex)
    solution = None
    for _ in range(passes):
        gain = 1.0 + legendre[:, 1:] @ drift
        columns = fixed.copy()
        # the tones ride on the present gain
        for index in range(len(tones)):
            columns[:, 2 * index] = root * (gain * carriers[:, index]).real
            columns[:, 2 * index + 1] = -root * (gain * carriers[:, index]).imag
        if order and solution is not None:
            tone_sum = root * (carriers[:, :len(tones)] @ amplitudes)
            extra = []
            for k in range(1, order + 1):
                extra.extend((legendre[:, k] * tone_sum.real, -legendre[:, k] * tone_sum.imag))
            columns = np.column_stack([columns] + extra)
        solution, _, rank, _ = np.linalg.lstsq(columns, samples, rcond=None)
        if rank < columns.shape[1]:
            raise MeasurementError("the tones' drift and the lines cannot be told apart")
        phasors = solution[0:2 * len(frequencies):2] + 1j * solution[1:2 * len(frequencies):2]
        amplitudes = phasors[:len(tones)]
        if order and columns.shape[1] > fixed.shape[1]:
            steps = solution[fixed.shape[1]::2] + 1j * solution[fixed.shape[1] + 1::2]
            drift = drift + steps
    residual = float(np.sqrt(np.sum((samples - columns @ solution) ** 2)))

    phasors = scale * phasors
    tone_phasors = dict(zip(tones, phasors[:len(tones)]))
    line_phasors = dict(zip(lines, phasors[len(tones):]))
    return tone_phasors, line_phasors, np.concatenate([[1.0], drift]), residual


def two_tone(time, signal, start, stop, f1, f2, order=ORDER, side_bins=SIDE_BINS):
    """Tones, IM3 products and the guard of a two-tone record (f1 < f2) read through the drift.

    The window must hold two bins between the tones, so that the bin midway
    holds no product. Bins beyond the tones, out to side_bins each side, are
    fitted as constant lines too.
    """
    spacing = f2 - f1
    if not spacing > 0:
        raise MeasurementError(f"tones {f1:.6g} and {f2:.6g} Hz are not in rising order")
    step = spacing / 2.0
    duration = stop - start
    bins = duration * step
    if bins < 1.0 - 1e-6 or abs(bins - round(bins)) > 1e-6 * max(1.0, bins):
        raise MeasurementError(
            f"window of {duration:.6g} s does not put a bin midway between the tones "
            f"(a whole multiple of {2.0 / spacing:.6g} s is needed)")
    guard = f1 + step
    lines = [guard] + [f1 - k * step for k in range(1, side_bins + 1)] \
        + [f2 + k * step for k in range(1, side_bins + 1)]
    low, high = 2 * f1 - f2, 2 * f2 - f1
    if side_bins < 2 or low <= 0:
        raise MeasurementError("the IM3 products must lie among the fitted lines")
    tones, fitted, drift, residual = fit_lines(time, signal, start, stop, [f1, f2], lines, order)
    return TwoTone(f1=tones[f1], f2=tones[f2], low=fitted[low], high=fitted[high],
                   guard=fitted[guard], frequencies={"f1": f1, "f2": f2, "low": low,
                                                     "high": high, "guard": guard},
                   drift=drift, residual=residual)


def guard_margin_db(runs):
    """Least dB by which a run's weaker IM3 product clears its own guard bin.

    runs holds the TwoTone of every level. The lower level binds, because
    its products lie nearest the drift's residue. A margin under
    GUARD_MARGIN_DB refuses the products.
    """
    runs = list(runs)
    if not runs:
        raise MeasurementError("no runs to guard")
    margins = []
    for run in runs:
        product = min(abs(run.low), abs(run.high))
        if not (np.isfinite(product) and product > 0):
            raise MeasurementError("an IM3 product has no usable amplitude")
        guard = abs(run.guard)
        margins.append(float("inf") if guard == 0 else float(20.0 * np.log10(product / guard)))
    return min(margins)


def checked_guard(runs, what, minimum=GUARD_MARGIN_DB):
    """The guard margin in dB, refused under minimum."""
    margin = guard_margin_db(runs)
    if not margin >= minimum:
        raise MeasurementError(
            f"{what}: the guard bin sits only {margin:.1f} dB under the weaker IM3 product "
            f"(at least {minimum:g} dB), so the drift was not taken out")
    return margin
