import math
from pathlib import Path

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.bench import emf_of
from festoon.phasor import phasors
from festoon.large_signal import (envelope_phasors, gain_loss_db, guaranteed_level, guard_margin_db, im3_slopes,
                                  one_db_point, run_gains, settled_gain_db, slope_departure, tone_gain_db,
                                  worst_level)


def compressing_gains(levels, small_db=12.0, one_db_at=-15.0):
    """Gains of a stage whose loss grows 1 dB per 3 dB of level, 1 dB at one_db_at."""
    return [small_db - max(0.0, (level - one_db_at) / 3.0 + 1.0) for level in levels]


def test_one_db_point_known_answer():
    levels = list(range(-30, -5, 3))
    assert one_db_point(levels, compressing_gains(levels), 12.0) == pytest.approx(-15.0, abs=1e-9)


def test_one_db_point_interpolates_between_steps():
    assert one_db_point([-20.0, -17.0], [11.5, 10.0], 12.0) == pytest.approx(-19.0)


def test_expansion_is_no_compression():
    # a gain that rises must not read as a loss, which a swapped sign would give
    with pytest.raises(MeasurementError, match="no 1 dB point"):
        one_db_point([-30.0, -27.0, -24.0], [12.0, 12.5, 13.5], 12.0)


def test_a_wide_step_around_the_point_is_refused():
    with pytest.raises(MeasurementError, match="apart"):
        one_db_point([-24.0, -18.0, -15.0], [12.0, 10.0, 9.0], 12.0)


def test_compressed_at_the_lowest_level_is_refused():
    with pytest.raises(MeasurementError, match="lowest level"):
        one_db_point([-20.0, -17.0], [10.5, 10.0], 12.0)


@pytest.mark.parametrize("levels, gains", [
    ([-20.0, -23.0, -17.0], [12.0, 12.0, 10.0]),
    ([-20.0, -17.0], [12.0]),
    ([-20.0, float("nan")], [12.0, 10.0]),
    ([], []),
])
def test_one_db_point_garbled_input(levels, gains):
    with pytest.raises(MeasurementError):
        one_db_point(levels, gains, 12.0)


def test_gain_loss_sign():
    assert gain_loss_db(12.0, 11.0) == pytest.approx(1.0)
    assert gain_loss_db(12.0, 12.5) == pytest.approx(-0.5)


def test_gain_loss_refuses_nan():
    with pytest.raises(MeasurementError):
        gain_loss_db(12.0, float("nan"))


def test_settled_gain_passes_a_steady_run():
    assert settled_gain_db(11.02, 11.00) == pytest.approx(11.00)


@pytest.mark.parametrize("early, late", [(11.0, 11.3), (11.3, 11.0)])
def test_settled_gain_refuses_drift_either_way(early, late):
    with pytest.raises(MeasurementError, match="not settled"):
        settled_gain_db(early, late)


@pytest.mark.parametrize("levels, expected", [
    ({"tt": -10.0, "slow_cold": -14.5}, ("slow_cold", -14.5)),
    ({"slow_cold": -14.5, "tt": -10.0}, ("slow_cold", -14.5)),
])
def test_worst_level_either_order(levels, expected):
    assert worst_level(levels) == expected


def test_worst_level_refuses_empty_and_garbled():
    with pytest.raises(MeasurementError):
        worst_level({})
    with pytest.raises(MeasurementError):
        worst_level({"tt": float("nan")})


@pytest.mark.parametrize("worst, expected", [(-14.5, -16), (-12.0, -13), (-11.1, -13), (0.5, -1)])
def test_guaranteed_level_rounds_down(worst, expected):
    assert guaranteed_level(worst) == expected


def test_cubic_products_hold_their_slope():
    levels = [-24.0, -22.0, -20.0]
    products = [1e-4 * 10 ** (3 * (level + 24.0) / 20) for level in levels]
    slopes = im3_slopes(levels, products)
    assert slopes == pytest.approx([3.0, 3.0])
    assert slope_departure(levels, slopes) is None


def test_slope_departure_names_the_step():
    levels = [-24.0, -22.0, -20.0, -18.0]
    assert slope_departure(levels, [3.1, 2.8, 2.3]) == -20.0
    assert slope_departure(levels, [3.1, 3.6, 3.0]) == -22.0


def test_slope_lists_must_match():
    with pytest.raises(MeasurementError):
        im3_slopes([-24.0], [1e-4])
    with pytest.raises(MeasurementError):
        slope_departure([-24.0, -22.0], [3.0, 3.0])


def test_guard_margin():
    assert guard_margin_db(1e-3, 1e-4) == pytest.approx(20.0)
    assert guard_margin_db(1e-4, 1e-3) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        guard_margin_db(1e-3, 0.0)


def desired_record(gain_db):
    time = np.linspace(0.0, 10e-9, 20001)
    emf_peak = emf_of(-50.0, 50.0)
    emf = emf_peak * np.cos(2 * np.pi * 27.0e9 * time)
    # output amplitude for this gain into 100 ohm from an available power
    out_peak = math.sqrt(2 * 100.0 * 1e-3 * 10 ** ((-50.0 + gain_db) / 10))
    blocker_out = 100 * out_peak * (1 + 0.03 * time / 10e-9)
    output = out_peak * np.cos(2 * np.pi * 2.0e9 * time) + blocker_out * np.cos(2 * np.pi * 2.2e9 * time)
    return time, emf, output, emf_peak


def test_tone_gain_known_answer_beside_a_blocker():
    time, emf, output, emf_peak = desired_record(11.0)
    gain = tone_gain_db(time, emf, output, 27.0e9, 2.0e9, (0.0, 10e-9), emf_peak, LINES)
    assert gain == pytest.approx(11.0, abs=0.02)
    assert tone_gain_db(time, emf, output / 2, 27.0e9, 2.0e9, (0.0, 10e-9), emf_peak, LINES) == \
        pytest.approx(11.0 - 6.02, abs=0.02)


def test_tone_gain_refuses_a_wrong_source_level():
    time, emf, output, emf_peak = desired_record(11.0)
    with pytest.raises(MeasurementError, match="expected"):
        tone_gain_db(time, emf, output, 27.0e9, 2.0e9, (0.0, 10e-9), 2 * emf_peak, LINES)


def ramped_record(ramp):
    """2.0 GHz at 5 mV beside 2.2 GHz at 0.45 V whose amplitude ramps by this share over 10 ns."""
    time = np.linspace(0.0, 10e-9, 10001)
    blocker = 0.45 * (1 + ramp * time / 10e-9)
    signal = (5e-3 * np.cos(2 * np.pi * 2.0e9 * time + 0.3)
              + blocker * np.cos(2 * np.pi * 2.2e9 * time) + 0.02)
    return time, signal


LINES = [k * 0.2e9 for k in range(1, 16)]


def test_envelope_fit_takes_out_a_ramping_blocker():
    time, signal = ramped_record(0.03)
    (plain,) = phasors(time, signal, [2.0e9], 0.0, 10e-9)
    (fitted,) = envelope_phasors(time, signal, [2.0e9], 0.0, 10e-9, LINES)
    assert abs(20 * np.log10(abs(plain) / 5e-3)) > 0.2
    assert abs(fitted) == pytest.approx(5e-3, rel=0.01)
    assert np.angle(fitted) == pytest.approx(0.3, abs=0.01)


def test_envelope_fit_reads_the_centre_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 10001)
    signal = 1e-2 * (1 + 0.2 * time / 10e-9) * np.cos(2 * np.pi * 2.0e9 * time)
    (fitted,) = envelope_phasors(time, signal, [2.0e9], 0.0, 10e-9, LINES)
    assert abs(fitted) == pytest.approx(1.1e-2, rel=1e-3)


def test_envelope_fit_refuses_bad_windows():
    time, signal = ramped_record(0.0)
    with pytest.raises(MeasurementError, match="whole"):
        envelope_phasors(time, signal, [2.0e9], 0.0, 7.3e-9, LINES)
    with pytest.raises(MeasurementError, match="outside"):
        envelope_phasors(time, signal, [2.0e9], 5e-9, 15e-9, LINES)
    with pytest.raises(MeasurementError, match="not among"):
        envelope_phasors(time, signal, [2.1e9], 0.0, 10e-9, LINES)
    with pytest.raises(MeasurementError, match="ill-conditioned"):
        envelope_phasors(time, signal, [2.0e9], 5e-9, 10e-9, LINES)


def write_record(path, gain_db, blocker_dbm=None, drift_db=0.0):
    """A wrdata file of rf_emf, rf_tone2, if_p, if_n: the tone at 27.00 GHz, a blocker at 27.20 GHz."""
    time = np.linspace(0.0, 20e-9, 40001)
    tone = emf_of(-50.0, 50.0) * np.cos(2 * np.pi * 27.0e9 * time)
    blocker = np.zeros_like(time)
    if blocker_dbm is not None:
        blocker = emf_of(blocker_dbm, 50.0) * np.cos(2 * np.pi * 27.2e9 * time)
    peak = math.sqrt(2 * 100.0 * 1e-3 * 10 ** ((-50.0 + gain_db) / 10))
    envelope = 10 ** (drift_db * time / 20e-9 / 20)
    output = peak * envelope * np.cos(2 * np.pi * 2.0e9 * time) + 0.2 * np.cos(2 * np.pi * 2.2e9 * time)
    columns = [time, tone + blocker, time, blocker, time, output / 2, time, -output / 2]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_run_gains_known_answer(tmp_path):
    path = write_record(tmp_path / "blocker.txt", 11.5, blocker_dbm=-10.0)
    early, late = run_gains(path, -50.0, -10.0)
    assert early == pytest.approx(11.5, abs=0.02)
    assert late == pytest.approx(11.5, abs=0.02)


def test_run_gains_show_a_drifting_run(tmp_path):
    path = write_record(tmp_path / "blocker.txt", 11.5, blocker_dbm=-10.0, drift_db=0.6)
    early, late = run_gains(path, -50.0, -10.0)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_gain_db(early, late)


def test_run_gains_refuse_a_wrong_blocker_level(tmp_path):
    path = write_record(tmp_path / "blocker.txt", 11.5, blocker_dbm=-10.0)
    with pytest.raises(MeasurementError, match="blocker reads"):
        run_gains(path, -50.0, -7.0)


def test_run_gains_refuse_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasurementError):
        run_gains(tmp_path / "absent.txt", -50.0)
    with pytest.raises(MeasurementError):
        run_gains(Path(__file__).parent / "cases" / "garbled_wrdata.txt", -50.0)
