import numpy as np
import pytest

from festoon import MeasurementError
from festoon.iip3 import flatness_db, im3_slope, iip3_dbm, two_tone_iip3_dbm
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
