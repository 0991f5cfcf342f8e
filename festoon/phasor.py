"""Single-bin DFT phasors over a window of whole periods."""

import numpy as np

from festoon import MeasurementError
from festoon.records import load_wrdata

PERIOD_TOLERANCE = 1e-6


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (time, [signal, ...]).

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. The time columns must agree.
    """
    time, data = load_wrdata(path, columns, 2, "time")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def check_whole_periods(frequencies, duration):
    """Refuse a window that does not hold whole periods of every frequency."""
    if duration <= 0:
        raise MeasurementError("window of zero or negative length")
    for frequency in frequencies:
        if frequency <= 0:
            raise MeasurementError(f"frequency {frequency} is not positive")
        cycles = frequency * duration
        if cycles < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE * max(1.0, cycles):
            raise MeasurementError(
                f"window of {duration:.6g} s holds {cycles:.6g} periods of "
                f"{frequency:.6g} Hz, not a whole number")


def _windowed(time, signal, frequencies, start, stop):
    """The record as arrays, refused unless the window lies inside it and holds whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if start < time[0] - 1e-18 or stop > time[-1] + 1e-18 or stop <= start:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    check_whole_periods(frequencies, stop - start)
    return time, signal


def phasors(time, signal, frequencies, start, stop, points=None):
    """Complex peak amplitudes of signal at each frequency over [start, stop].

    The record is resampled onto a uniform grid first, because ngspice's
    transient steps are not uniform. A cosine A cos(2 pi f t + p) gives
    A exp(j p), with t the simulator's own time.
    """
    time, signal = _windowed(time, signal, frequencies, start, stop)
    duration = stop - start

    inside = np.count_nonzero((time >= start) & (time <= stop))
    if points is None:
        points = max(inside, 16)
    highest = max(frequencies)
    if points < 4 * highest * duration:
        raise MeasurementError(
            f"{points} points cannot resolve {highest:.6g} Hz over {duration:.6g} s")

    grid = start + duration * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    result = []
    for frequency in frequencies:
        kernel = np.exp(-2j * np.pi * frequency * grid)
        result.append(2.0 * np.mean(samples * kernel))
    return np.array(result)


def phasors_on_points(time, signal, frequencies, start, stop):
    """Complex peak amplitudes over [start, stop] from the record's own points.

    The Fourier integral is taken by the trapezoid rule on the simulator's
    points, with the window's ends interpolated, rather than on a resampled
    grid. Resampling a record whose points sit slightly off the grid moves
    the interpolation error slowly through the window, which leaves
    sidebands about 90 dB under each tone one bin away, on the bins where a
    two-tone run finds its floor.
    """
    time, signal = _windowed(time, signal, frequencies, start, stop)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("record's time does not rise")
    duration = stop - start

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, signal)], signal[inside],
                              [np.interp(stop, time, signal)]])
    steps = np.diff(grid)
    highest = max(frequencies)
    if grid.size < 16 or np.max(steps) > 1.0 / (4.0 * highest):
        raise MeasurementError(
            f"{grid.size} points, {np.max(steps):.3g} s apart at most, cannot resolve "
            f"{highest:.6g} Hz over {duration:.6g} s")
    weights = np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2.0
    result = []
    for frequency in frequencies:
        kernel = np.exp(-2j * np.pi * frequency * grid)
        result.append(2.0 * np.sum(weights * samples * kernel) / duration)
    return np.array(result)
