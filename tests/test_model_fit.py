import math

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.model_fit import (amplifier_setting, checked_slope, cubic_a3, interpolate,
                               interpolate_polar,
                               intercept_amplitude, linear_ratio, lowpass, mixer_gain_phase,
                               two_level_a3)
from festoon.phasor import phasors

F1, F2 = 1.95e9, 2.05e9
LINES = [2 * F1 - F2, F1, F2, 2 * F2 - F1]
WINDOW = 20e-9
POINTS = 8000


def shaped(signal, response):
    """Apply a complex response (a function of frequency in Hz) to a periodic record."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(signal.size, WINDOW / signal.size)
    gain = np.array([response(f) for f in frequency], dtype=complex)
    gain[0] = gain[0].real
    return np.fft.irfft(spectrum * gain, signal.size)


def closed(signal):
    """A periodic record with its first sample repeated at the window's end."""
    return np.append(signal, signal[0])


def closed_time(points):
    return WINDOW * np.arange(points + 1) / points


def chain_record(amplitude, a3, gain, phase_deg, tones=(F1, F2)):
    """Two tones through y = x + a3 x^3 (a3 complex), then a gain at a phase."""
    time = WINDOW * np.arange(POINTS) / POINTS
    x = sum(amplitude * np.cos(2 * np.pi * f * time + 0.3 * k) for k, f in enumerate(tones))
    z = x + shaped(x ** 3, lambda f: a3)
    y = shaped(z, lambda f: gain * np.exp(1j * math.radians(phase_deg)))
    return closed_time(POINTS), closed(x), closed(y)


def level_record(amplitude, a3, gain, phase_deg, p_in_dbm):
    """One level as the fit sees it: tones and IM3 at the nonlinearity's input."""
    time, x, y = chain_record(amplitude, a3, gain, phase_deg)
    inputs = phasors(time, x, LINES, 0.0, WINDOW, points=POINTS)
    outputs = phasors(time, y, LINES, 0.0, WINDOW, points=POINTS)
    ratio = linear_ratio(outputs[1:3], inputs[1:3])
    return {"p_in_dbm": p_in_dbm, "x1": inputs[1], "x2": inputs[2],
            "im3_low": outputs[0] / ratio, "im3_high": outputs[3] / ratio}, ratio


# linear ratio and I/Q imbalance

def test_gain_and_imbalance_of_two_paths():
    _, ratio_i = level_record(0.003, -5.0, 3.0, 20.0, -40.0)
    _, ratio_q = level_record(0.003, -5.0, 3.3, 111.0, -40.0)
    assert abs(ratio_i) == pytest.approx(3.0, rel=1e-3)
    assert math.degrees(np.angle(ratio_i)) == pytest.approx(20.0, abs=0.05)
    imbalance = ratio_q / ratio_i
    assert 20 * math.log10(abs(imbalance)) == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert math.degrees(np.angle(imbalance)) == pytest.approx(91.0, abs=0.05)


@pytest.mark.parametrize("outputs, inputs", [
    ([1.0, 2.0], [0.0, 1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0], [1.0, 1.0]),
    ([], []),
])
def test_ratio_refuses_bad_phasors(outputs, inputs):
    with pytest.raises(MeasurementError):
        linear_ratio(outputs, inputs)


# cubic coefficient

@pytest.mark.parametrize("a3", [-12.0 + 3.0j, 12.0 - 3.0j, 4.0 + 9.0j])
def test_a3_back_from_time_record(a3):
    record, _ = level_record(0.005, a3, 2.5, -40.0, -30.0)
    fitted, amplitude = cubic_a3(record["x1"], record["x2"], record["im3_low"], record["im3_high"])
    assert fitted == pytest.approx(a3, rel=0.01)
    assert amplitude == pytest.approx(math.sqrt(4 / (3 * abs(a3))), rel=0.01)


def test_swapped_sign_gives_opposite_a3():
    plain, _ = level_record(0.005, -8.0, 2.0, 0.0, -30.0)
    swapped, _ = level_record(0.005, 8.0, 2.0, 0.0, -30.0)
    a3_plain, _ = cubic_a3(plain["x1"], plain["x2"], plain["im3_low"], plain["im3_high"])
    a3_swapped, _ = cubic_a3(swapped["x1"], swapped["x2"], swapped["im3_low"], swapped["im3_high"])
    assert a3_plain.real == pytest.approx(-8.0, rel=0.01)
    assert a3_swapped.real == pytest.approx(8.0, rel=0.01)


@pytest.mark.parametrize("low, high, expected", [(2.0, 1.0, 2.0), (1.0, 2.0, 2.0)])
def test_larger_product_decides_in_both_orders(low, high, expected):
    # x1 = x2 = 1, so each product is 3/4 of its own a3
    a3, amplitude = cubic_a3(1.0, 1.0, 0.75 * low, 0.75 * high)
    assert a3 == pytest.approx(expected)
    assert amplitude == pytest.approx(math.sqrt(4 / 6))


def test_intercept_of_zero_a3_refused():
    with pytest.raises(MeasurementError):
        intercept_amplitude(0.0)


# two levels

def two_levels(a3_low_level, a3_high_level):
    low, _ = level_record(0.003, a3_low_level, 2.0, 10.0, -40.0)
    high, _ = level_record(0.003 * 10 ** 0.5, a3_high_level, 2.0, 10.0, -30.0)
    return low, high


@pytest.mark.parametrize("a3_low_level, a3_high_level", [(-10.0, -11.0), (-11.0, -10.0)])
def test_lower_iip3_level_picked_in_both_orders(a3_low_level, a3_high_level):
    fit = two_level_a3(*two_levels(a3_low_level, a3_high_level))
    assert fit.a3 == pytest.approx(-11.0, rel=0.01)
    assert fit.p_in_dbm == (-40.0 if a3_low_level == -11.0 else -30.0)
    assert fit.slope_low == pytest.approx(3.0 + 2 * math.log10(a3_high_level / a3_low_level),
                                          abs=0.02)


def test_linear_im3_refused():
    low, high = two_levels(-10.0, -10.0)
    # a product that grows 1 dB/dB, as leakage of the tones would
    high = dict(high, im3_low=low["im3_low"] * 10 ** 0.5)
    with pytest.raises(MeasurementError, match="not a cubic"):
        two_level_a3(low, high)


@pytest.mark.parametrize("slope, accepted", [(3.35, True), (2.65, True), (3.45, False),
                                             (2.55, False)])
def test_slope_window(slope, accepted):
    im3_high = 10 ** (slope * 10 / 20) * 1e-4
    if accepted:
        assert checked_slope(-30.0, 1e-4, -20.0, im3_high, "IM3") == pytest.approx(slope)
    else:
        with pytest.raises(MeasurementError):
            checked_slope(-30.0, 1e-4, -20.0, im3_high, "IM3")


@pytest.mark.parametrize("garble", ["missing", "nan", "zero_fundamental", "zero_im3", "level"])
def test_garbled_level_refused(garble):
    low, high = two_levels(-10.0, -10.0)
    if garble == "missing":
        del high["im3_high"]
    elif garble == "nan":
        high["x2"] = complex(float("nan"), 0.0)
    elif garble == "zero_fundamental":
        low["x1"] = 0.0
    elif garble == "zero_im3":
        low["im3_low"] = 0.0
    else:
        low["p_in_dbm"] = float("nan")
    with pytest.raises(MeasurementError):
        two_level_a3(low, high)


# mixer gain and phase

def mixer_record(gain, phase_deg, f_lp=10e9):
    """Port tones at 27 and 27.05 GHz times 2 cos(LO + phase), two low-pass sections, a gain."""
    points = 40000
    time = WINDOW * np.arange(points) / points
    tones = (27e9, 27.05e9)
    port = [0.01 * np.exp(1j * 0.4), 0.01 * np.exp(-1j * 1.1)]
    v = sum(abs(p) * np.cos(2 * np.pi * f * time + np.angle(p)) for p, f in zip(port, tones))
    product = v * 2 * np.cos(2 * np.pi * 25e9 * time + math.radians(phase_deg))
    spectrum = np.fft.rfft(product)
    frequency = np.fft.rfftfreq(points, WINDOW / points)
    out = np.fft.irfft(gain * spectrum / (1 + 1j * frequency / f_lp) ** 2, points)
    outputs = phasors(closed_time(points), closed(out), [2.0e9, 2.05e9], 0.0, WINDOW,
                      points=points)
    return linear_ratio(outputs, port)


@pytest.mark.parametrize("gain, phase", [(0.8, 30.0), (1.3, -70.0)])
def test_mixer_gain_and_phase_from_time_record(gain, phase):
    fitted_gain, fitted_phase = mixer_gain_phase(mixer_record(gain, phase))
    assert fitted_gain == pytest.approx(gain, rel=0.01)
    assert fitted_phase == pytest.approx(phase, abs=0.5)


def test_mixer_phase_sign():
    ratio = 0.5 * np.exp(-1j * math.radians(40.0)) * lowpass()
    assert mixer_gain_phase(ratio) == pytest.approx((0.5, 40.0))


def test_zero_mixer_ratio_refused():
    with pytest.raises(MeasurementError):
        mixer_gain_phase(0.0)


def test_amplifier_setting():
    gm, theta = amplifier_setting(2.0 * np.exp(0.5j), 50.0 * np.exp(-0.25j))
    assert gm == pytest.approx(0.04)
    assert theta == pytest.approx(0.75)


# interpolation

TABLE = {24e9: 1.0 + 2.0j, 27e9: 4.0 - 1.0j, 30e9: 1.0 + 0.0j}


@pytest.mark.parametrize("frequency, expected", [
    (24e9, 1.0 + 2.0j), (25e9, 2.0 + 1.0j), (28.5e9, 2.5 - 0.5j), (30e9, 1.0)])
def test_interpolation(frequency, expected):
    assert interpolate(frequency, TABLE) == pytest.approx(expected)


@pytest.mark.parametrize("frequency", [23.9e9, 30.1e9])
def test_interpolation_outside_refused(frequency):
    with pytest.raises(MeasurementError, match="outside"):
        interpolate(frequency, TABLE)


def test_interpolation_of_garbled_table_refused():
    with pytest.raises(MeasurementError):
        interpolate(25e9, {24e9: float("nan"), 27e9: 1.0, 30e9: 1.0})
    with pytest.raises(MeasurementError):
        interpolate(25e9, {24e9: 1.0})


# a3 between fit points, in magnitude and phase

def test_polar_interpolation_keeps_the_magnitude():
    # equal magnitudes 160 degrees apart: a complex line would give 3.5 at the middle
    table = {27e9: -20.0 + 0j, 30e9: 20.0 * np.exp(1j * np.radians(-20.0))}
    middle = interpolate_polar(28.5e9, table)
    assert abs(middle) == pytest.approx(20.0)
    assert np.degrees(np.angle(middle)) == pytest.approx(-100.0)
    assert abs(interpolate(28.5e9, table)) < 4.0


@pytest.mark.parametrize("table", [
    {24e9: 4.0, 30e9: 10.0 * np.exp(0.5j)},
    {24e9: 10.0 * np.exp(0.5j), 30e9: 4.0},
])
def test_polar_interpolation_both_orders(table):
    value = interpolate_polar(26e9, table)
    low, high = table[24e9], table[30e9]
    assert abs(value) == pytest.approx(abs(low) + (abs(high) - abs(low)) / 3.0)
    assert np.angle(value) == pytest.approx(np.angle(low) + (np.angle(high) - np.angle(low)) / 3.0)


def test_polar_interpolation_through_zero():
    assert interpolate_polar(25e9, {24e9: 0.0, 27e9: 3.0j}) == pytest.approx(1.0j)
    assert interpolate_polar(26e9, {24e9: 0.0, 27e9: 0.0}) == 0


def test_polar_interpolation_refuses_garbled():
    with pytest.raises(MeasurementError):
        interpolate_polar(25e9, {24e9: float("nan"), 27e9: 1.0})
    with pytest.raises(MeasurementError):
        interpolate_polar(31e9, {24e9: 1.0, 27e9: 1.0})
