import numpy as np
import pytest

from festoon import MeasurementError
from festoon.drift import checked_guard, fit_lines, guard_margin_db, two_tone
from festoon.iip3 import two_tone_iip3_dbm
from festoon.phasor import phasors, read_wrdata

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
F1, F2 = 2.0e9, 2.1e9
LOW, HIGH, GUARD = 2 * F1 - F2, 2 * F2 - F1, (F1 + F2) / 2
START, STOP = 4e-9, 24e-9
TONE = 0.05


def record(im3_dbc=-48.0, drift=-0.3, tau=150e-9, guard=0.0, step=2e-12):
    """Two tones through a gain that settles, IM3 at im3_dbc, the LO's feedthrough and a level drift.

    The gain is 1 + drift exp(-t / tau) with a phase turning a third as far.
    It rises about 4 % over the window, as the receiver's does at tt, and
    leaves skirts near -46 dBc on the plain DFT's bins.
    """
    time = np.arange(0.0, STOP + step / 2, step)
    settling = drift * np.exp(-time / tau)
    gain = (1.0 + settling) * np.exp(0.3j * settling)
    product = TONE * 10 ** (im3_dbc / 20)
    carrier = (TONE * np.exp(2j * np.pi * F1 * time + 0.4j)
               + TONE * np.exp(2j * np.pi * F2 * time - 1.2j))
    signal = (gain * carrier).real
    signal += product * np.cos(2 * np.pi * LOW * time + 1.1)
    signal += 0.8 * product * np.cos(2 * np.pi * HIGH * time - 0.5)
    signal += guard * np.cos(2 * np.pi * GUARD * time)
    signal += 0.01 * TONE * np.cos(2 * np.pi * 25e9 * time) + 1e-4 * np.exp(-time / 20e-9)
    return time, signal


def test_drifting_record_gives_its_products_back():
    time, signal = record()
    reading = two_tone(time, signal, START, STOP, F1, F2)
    product = TONE * 10 ** (-48 / 20)
    assert abs(reading.low) == pytest.approx(product, rel=0.05)
    assert abs(reading.high) == pytest.approx(0.8 * product, rel=0.05)
    assert np.angle(reading.low) == pytest.approx(1.1, abs=0.05)
    assert abs(reading.f1) == pytest.approx(TONE * (1 - 0.3 * np.mean(np.exp(-np.linspace(4, 24, 999) / 150))), rel=1e-3)
    assert checked_guard([reading], "case") > 20.0


def test_plain_dft_of_the_same_record_is_off():
    # the case is drifting enough to matter: the plain bins are off by more than 3 dB
    time, signal = record()
    low, high = phasors(time, signal, [LOW, HIGH], START, STOP)
    product = TONE * 10 ** (-48 / 20)
    assert abs(20 * np.log10(abs(low) / product)) > 3 or abs(20 * np.log10(abs(high) / (0.8 * product))) > 3


def test_iip3_of_the_drifting_record():
    time, signal = record(im3_dbc=-40.0)
    reading = two_tone(time, signal, START, STOP, F1, F2)
    # the tones' window mean against the stronger, lower product at -40 dBc of TONE
    mean_gain = 1 - 0.3 * np.mean(np.exp(-np.linspace(4, 24, 2001) / 150))
    expected = -30.0 + (20 * np.log10(mean_gain) + 40.0) / 2
    assert two_tone_iip3_dbm(-30.0, reading.lines()) == pytest.approx(expected, abs=0.2)


def test_line_in_the_guard_bin_is_refused():
    time, signal = record(guard=TONE * 10 ** (-62 / 20))
    reading = two_tone(time, signal, START, STOP, F1, F2)
    assert guard_margin_db([reading]) < 20.0
    with pytest.raises(MeasurementError, match="guard"):
        checked_guard([reading], "case")


def test_drift_too_fast_for_the_envelope_is_refused():
    time, signal = record(drift=0.3, tau=2e-9)
    reading = two_tone(time, signal, START, STOP, F1, F2)
    with pytest.raises(MeasurementError, match="guard"):
        checked_guard([reading], "case")


def test_worst_run_decides_the_guard_in_both_orders():
    time, signal = record()
    clean = two_tone(time, signal, START, STOP, F1, F2)
    noisy_time, noisy_signal = record(guard=TONE * 10 ** (-62 / 20))
    noisy = two_tone(noisy_time, noisy_signal, START, STOP, F1, F2)
    expected = 20 * np.log10(min(abs(noisy.low), abs(noisy.high)) / abs(noisy.guard))
    assert expected < 20.0 < guard_margin_db([clean])
    assert guard_margin_db([clean, noisy]) == pytest.approx(expected)
    assert guard_margin_db([noisy, clean]) == pytest.approx(expected)


def test_single_tone_fit_leaves_free_bins_empty():
    time, signal = record(im3_dbc=-200.0)
    tones, lines, drift, _ = fit_lines(time, signal, START, STOP, [F1, F2], [GUARD, LOW, HIGH])
    assert max(abs(value) for value in lines.values()) < TONE * 10 ** (-70 / 20)
    assert abs(drift[1]) > 1e-3


@pytest.mark.parametrize("start, stop", [(4e-9, 14e-9), (4e-9, 30e-9), (4e-9, 23e-9)])
def test_short_or_wrong_window_refused(start, stop):
    time, signal = record()
    with pytest.raises(MeasurementError):
        two_tone(time, signal, start, stop, F1, F2)


def test_coarse_record_refused():
    time, signal = record(step=200e-12)
    with pytest.raises(MeasurementError):
        two_tone(time, signal, START, STOP, F1, F2)


def test_garbled_records_refused():
    time, signal = record()
    bad = signal.copy()
    bad[500] = np.nan
    with pytest.raises(MeasurementError):
        two_tone(time, bad, START, STOP, F1, F2)
    with pytest.raises(MeasurementError):
        two_tone(time[::-1], signal, START, STOP, F1, F2)
    with pytest.raises(MeasurementError):
        two_tone(time[:-5], signal, START, STOP, F1, F2)
    with pytest.raises(MeasurementError):
        two_tone(time, signal, START, STOP, F2, F1)
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled_wrdata.txt", 1)
