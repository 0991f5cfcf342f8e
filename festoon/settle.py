"""Settling of bias nodes against a solved operating point."""

import math
import re

import numpy as np

from festoon import MeasurementError

PRINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_print(path):
    """Read ngspice `print` output (one `name = value` a line) as a dict."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path} is empty")
    values = {}
    for line in lines:
        match = PRINT_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: cannot parse {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} is not a number: {text!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def settle_time(time, signal, reference, start, tolerance=0.01):
    """Time after start at which signal enters its band about reference for good.

    The band is tolerance times the reference's magnitude. A record that ends
    outside the band has not settled and is refused.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not math.isfinite(reference) or reference == 0:
        raise MeasurementError(f"reference {reference} is zero or not finite")
    if not time[0] <= start <= time[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside the record")

    band = tolerance * abs(reference)
    error = np.abs(signal - reference)
    if error[-1] > band:
        raise MeasurementError(
            f"record ends {error[-1]:.4g} away from its reference {reference:.6g}, "
            f"outside the band of {band:.4g}")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - start)


def latest_settle(time, signals, references, start, tolerance=0.01):
    """The latest-settling node of several, as (name, seconds after start)."""
    if not signals:
        raise MeasurementError("no signals to judge")
    if set(signals) != set(references):
        raise MeasurementError(
            f"signals {sorted(signals)} and references {sorted(references)} differ")
    worst_name, worst = None, -1.0
    for name in signals:
        try:
            seconds = settle_time(time, signals[name], references[name], start, tolerance)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from error
        if seconds > worst:
            worst_name, worst = name, seconds
    return worst_name, worst


def check_within(name, value, design, low, high):
    """Refuse a value outside [low, high] times its design value."""
    if not math.isfinite(value) or not low * design <= value <= high * design:
        raise MeasurementError(
            f"{name} = {value:.4g} lies outside {low:g} to {high:g} times its design value {design:g}")
    return value


def latest_of_ramps(ramps, references, tolerance=0.01):
    """The latest settle over several supply ramps, as (ramp, node, seconds).

    Each ramp is (label, time, signals, ramp_end), judged from its own ramp's end
    against the same reference operating point.
    """
    if not ramps:
        raise MeasurementError("no ramps to judge")
    worst = None
    for label, time, signals, ramp_end in ramps:
        try:
            name, seconds = latest_settle(time, signals, references, ramp_end, tolerance)
        except MeasurementError as error:
            raise MeasurementError(f"{label} ramp: {error}") from error
        if worst is None or seconds > worst[2]:
            worst = (label, name, seconds)
    return worst


def sum_units(values, names):
    """Sum of one device's unit currents, each of which must be present once."""
    if not names:
        raise MeasurementError("no units named")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"units {missing} are missing")
    return sum(values[name] for name in names)
