"""Readers for the records that the festoon-rx decks write."""

import math
from dataclasses import dataclass

import numpy as np

from festoon import MeasurementError
from festoon.phasor import phasors, phasors_on_points, read_wrdata
from festoon.records import load_wrdata
from festoon.rf import conversion_gain_db, s11_db

IF_HZ = 2e9
LOAD_OHM = 100.0
RF_OHM = 50.0
# single-tone runs read the last 1 ns of 5 ns
RF_WINDOW = (4e-9, 5e-9)


def emf_of(power_dbm, source_ohm):
    """Peak EMF of a source of this available power behind source_ohm."""
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10 ** (power_dbm / 10.0))


@dataclass
class RfRun:
    v_if: complex
    cg_db: float
    s11_db: float


def rf_run(path, frf, fdes, emf_expected, window=RF_WINDOW):
    """One RF run: columns rf_emf, rf_in, if_p, if_n, read over window (start, stop) in s."""
    if abs(fdes - frf) > 1 and abs(fdes - 4e9 - frf) > 1:
        raise MeasurementError(f"{frf:g} Hz is neither the desired tone nor its image")
    time, (emf, port, if_p, if_n) = read_wrdata(path, 4)
    start, stop = window
    v_emf, v_port = phasors(time, emf, [frf], start, stop)[0], phasors(time, port, [frf], start, stop)[0]
    if abs(abs(v_emf) - emf_expected) > 0.02 * emf_expected:
        raise MeasurementError(
            f"{path}: source EMF {abs(v_emf):.4g} V, expected {emf_expected:.4g} V")
    (v_if,) = phasors(time, if_p - if_n, [IF_HZ], start, stop)
    current = (v_emf - v_port) / RF_OHM
    return RfRun(v_if=v_if,
                 cg_db=conversion_gain_db(v_if, LOAD_OHM, v_emf, RF_OHM),
                 s11_db=s11_db(v_port, current, RF_OHM))


TONE_HZ = (1.95e9, 2.05e9)
# two-tone runs read the last 20 ns of 24 ns, whole periods of every line
TWO_TONE_WINDOW = (4e-9, 24e-9)
# Bins of the 20 ns window that no product of the two tones reaches: every
# odd-order product lies an odd multiple of 50 MHz from 2.00 GHz
EMPTY_HZ = (1.80e9, 1.90e9, 2.00e9, 2.10e9, 2.20e9)


def two_tone_run(path, p_in_dbm, tester_ohm=100.0):
    """One two-tone run: columns if_p, if_n, test_p_emf, test_n_emf.

    Returns the output lines (f1, f2, low, high), the empty bins' phasors
    (empty) and checks that the tester delivered the level asked for. The
    lines are read on the simulator's own points, since a resampled record
    shows a floor about 90 dB under the tones on the empty bins.
    """
    low_hz = 2 * TONE_HZ[0] - TONE_HZ[1]
    high_hz = 2 * TONE_HZ[1] - TONE_HZ[0]
    time, (out_p, out_n, emf_p, emf_n) = read_wrdata(path, 4)
    start, stop = TWO_TONE_WINDOW
    tones = phasors_on_points(time, emf_p - emf_n, list(TONE_HZ), start, stop)
    expected = emf_of(p_in_dbm, tester_ohm)
    for value in tones:
        if abs(abs(value) - expected) > 0.02 * expected:
            raise MeasurementError(
                f"{path}: tester tone {abs(value):.4g} V, expected {expected:.4g} V")
    low, f1, f2, high = phasors_on_points(time, out_p - out_n,
                                          [low_hz, TONE_HZ[0], TONE_HZ[1], high_hz], start, stop)
    empty = phasors_on_points(time, out_p - out_n, list(EMPTY_HZ), start, stop)
    return {"low": low, "f1": f1, "f2": f2, "high": high, "empty": list(empty)}


def ac_gains(path, frequencies):
    """Complex gains from an AC record of real and imaginary parts."""
    frequency_column, data = load_wrdata(path, 2, 2, "frequency")
    gains = {}
    for frequency in frequencies:
        rows = np.flatnonzero(np.isclose(frequency_column, frequency, rtol=1e-6))
        if rows.size != 1:
            raise MeasurementError(f"{path}: no single point at {frequency:g} Hz")
        row = data[rows[0]]
        gains[frequency] = complex(row[1], row[3])
    return gains
