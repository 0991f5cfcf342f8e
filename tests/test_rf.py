import numpy as np
import pytest

from festoon import MeasurementError
from festoon.rf import (conversion_gain_db, image_rejection_db, pair_share,
                        largest_abs_difference, path_gains, s11_db)


def test_conversion_gain_known_answer():
    # 2 V peak EMF behind 50 ohm is 10 mW available; 1 V peak on 100 ohm is 5 mW
    assert conversion_gain_db(1.0, 100.0, 2.0, 50.0) == pytest.approx(-3.0103, abs=1e-3)


def test_conversion_gain_sees_factor_of_two():
    assert conversion_gain_db(2.0, 100.0, 2.0, 50.0) == pytest.approx(3.0103, abs=1e-3)


def test_zero_output_refused():
    with pytest.raises(MeasurementError):
        conversion_gain_db(0.0, 100.0, 2.0, 50.0)


def test_image_rejection_sign():
    assert image_rejection_db(1.0, 0.1) == pytest.approx(20.0)
    assert image_rejection_db(0.1, 1.0) == pytest.approx(-20.0)


def test_s11_of_a_25_ohm_load():
    voltage = 1.0
    assert s11_db(voltage, voltage / 25.0) == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)


def test_s11_of_an_open_is_zero_db():
    assert s11_db(0.5 + 0.2j, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_s11_current_sign_matters():
    # current leaving the port would be a source, well above 0 dB
    assert s11_db(1.0, -1.0 / 25.0) > 5.0


def test_path_gain_solve():
    h_i, h_q = 2.0 - 1.0j, 0.5j
    # desired tone: Q lags I; image tone: Q leads I
    v_i = [0.1 + 0.01j, 0.09 - 0.01j]
    v_q = [-0.1j, 0.11j]
    v_out = [h_i * a + h_q * b for a, b in zip(v_i, v_q)]
    got_i, got_q = path_gains(v_i, v_q, v_out)
    assert got_i == pytest.approx(h_i)
    assert got_q == pytest.approx(h_q)


def test_path_gain_dependent_runs_refused():
    with pytest.raises(MeasurementError, match="dependent"):
        path_gains([0.1, 0.2], [0.1j, 0.2j], [1.0, 2.0])


@pytest.mark.parametrize("values, expected", [
    ((-0.5, -2.0), 2.0),
    ((-2.0, -0.5), 2.0),
    ((0.3, -0.4), 0.4),
    ((-0.4, 0.3), 0.4),
])
def test_largest_abs_difference_both_orders(values, expected):
    assert largest_abs_difference(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(), (0.1, float("nan"))])
def test_largest_abs_difference_refuses_bad_input(values):
    with pytest.raises(MeasurementError):
        largest_abs_difference(values)


def test_pair_share_of_equal_paths_is_zero():
    share, amplitude, phase = pair_share(0.3 - 0.1j, 0.3 - 0.1j)
    assert share == pytest.approx(0.0, abs=1e-12)
    assert amplitude == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("v_i, v_q, amplitude", [(1.0, 1.02, 20 * np.log10(1.02)),
                                                 (1.02, 1.0, -20 * np.log10(1.02))])
def test_pair_share_of_a_gain_error_in_both_orders(v_i, v_q, amplitude):
    share, amplitude_db, phase = pair_share(v_i, v_q)
    assert share == pytest.approx(0.02 / 2.02, rel=1e-6)
    assert amplitude_db == pytest.approx(amplitude, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_pair_share_of_a_phase_error_keeps_its_sign():
    share, _, phase = pair_share(1.0, np.exp(1j * np.radians(2.0)))
    assert share == pytest.approx(np.tan(np.radians(1.0)), rel=1e-6)
    assert phase == pytest.approx(2.0, abs=1e-9)
    _, _, phase = pair_share(np.exp(1j * np.radians(2.0)), 1.0)
    assert phase == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("v_i, v_q", [(0.0, 1.0), (1.0, 0.0), (1.0, -1.0), (np.nan, 1.0)])
def test_pair_share_refuses_dead_or_cancelling_paths(v_i, v_q):
    with pytest.raises(MeasurementError):
        pair_share(v_i, v_q)
