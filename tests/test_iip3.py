import numpy as np
import pytest

from festoon import MeasurementError
from festoon.iip3 import flatness_db, im3_slope, iip3_dbm, referred_iip3_dbm, two_tone_iip3_dbm
from festoon.phasor import phasors

F1, F2 = 1.95e9, 2.05e9


def two_tone_record(im3_dbc, low_extra_db=0.0):
    time = np.linspace(0, 24e-9, 24001)
    tone = 0.1
    product = tone * 10 ** (im3_dbc / 20)
    signal = (tone * np.cos(2 * np.pi * F1 * time) + tone * np.cos(2 * np.pi * F2 * time)
              + product * 10 ** (low_extra_db / 20) * np.cos(2 * np.pi * (2 * F1 - F2) * time)
              + product * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    low, f1, f2, high = phasors(time, signal, [2 * F1 - F2, F1, F2, 2 * F2 - F1], 4e-9, 24e-9)
    return {"low": low, "f1": f1, "f2": f2, "high": high}


def test_im3_at_minus_40_dbc_gives_known_iip3():
    assert two_tone_iip3_dbm(-30.0, two_tone_record(-40.0)) == pytest.approx(-10.0, abs=0.1)


def test_lower_product_decides():
    worse_low = two_tone_iip3_dbm(-30.0, two_tone_record(-40.0, low_extra_db=6.0))
    assert worse_low == pytest.approx(-13.0, abs=0.1)


def test_iip3_grows_with_weaker_product():
    assert iip3_dbm(-40.0, 1.0, 1e-3) == pytest.approx(-10.0)
    assert iip3_dbm(-40.0, 1e-3, 1.0) == pytest.approx(-70.0)


def test_missing_line_refused():
    lines = two_tone_record(-40.0)
    del lines["high"]
    with pytest.raises(MeasurementError, match="lacks"):
        two_tone_iip3_dbm(-30.0, lines)


def test_cubic_slope_is_three():
    assert im3_slope(-40.0, 1e-4, -30.0, 1e-4 * 10 ** 1.5) == pytest.approx(3.0)


def test_slope_needs_rising_levels():
    with pytest.raises(MeasurementError):
        im3_slope(-30.0, 1e-1, -40.0, 1e-4)


@pytest.mark.parametrize("low, high, expected", [
    (10 ** (-0.3 / 20), 10 ** (-0.8 / 20), 0.8),
    (10 ** (-0.8 / 20), 10 ** (-0.3 / 20), 0.8),
    (10 ** (0.6 / 20), 1.0, 0.6),
])
def test_flatness_both_orders(low, high, expected):
    gains = {1.85e9: low, 1.95e9: 1.0, 2.05e9: 1.0, 2.15e9: high}
    assert flatness_db(gains) == pytest.approx(expected, abs=1e-9)


def test_flatness_needs_four_points():
    with pytest.raises(MeasurementError):
        flatness_db({1.95e9: 1.0, 2.05e9: 1.0})


def flat_gains(low=1.0, high=1.0):
    return {1.85e9: low, 1.95e9: 1.0, 2.05e9: 1.0, 2.15e9: high}


def test_flat_passband_refers_to_the_plain_figure():
    lines = two_tone_record(-40.0)
    assert referred_iip3_dbm(-30.0, lines, flat_gains()) == pytest.approx(-10.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(10 ** (-2.0 / 20), 1.0), (1.0, 10 ** (-2.0 / 20))])
def test_attenuated_product_lowers_the_figure_by_half(low, high):
    lines = two_tone_record(-40.0)
    plain = two_tone_iip3_dbm(-30.0, lines)
    referred = referred_iip3_dbm(-30.0, lines, flat_gains(low, high))
    assert referred == pytest.approx(plain - 1.0, abs=0.05)


def test_attenuated_tones_raise_the_referred_figure():
    lines = two_tone_record(-40.0)
    gains = {1.85e9: 1.0, 1.95e9: 10 ** (-2.0 / 20), 2.05e9: 10 ** (-2.0 / 20), 2.15e9: 1.0}
    assert referred_iip3_dbm(-30.0, lines, gains) == pytest.approx(-9.0, abs=0.05)


def test_referring_with_gain_in_phase_only_changes_nothing():
    lines = two_tone_record(-40.0)
    gains = {hz: np.exp(1j * phase) for hz, phase in zip(flat_gains(), (0.3, -1.0, 2.0, 0.7))}
    assert referred_iip3_dbm(-30.0, lines, gains) == pytest.approx(-10.0, abs=0.1)


def test_referring_refuses_a_zero_or_missing_gain():
    lines = two_tone_record(-40.0)
    with pytest.raises(MeasurementError):
        referred_iip3_dbm(-30.0, lines, flat_gains(low=0.0))
    with pytest.raises(MeasurementError):
        referred_iip3_dbm(-30.0, lines, {1.95e9: 1.0, 2.05e9: 1.0, 2.15e9: 1.0})
