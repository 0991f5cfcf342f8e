import numpy as np
import pytest

from festoon import MeasurementError
from festoon.phasor import phasors, phasors_on_points, read_wrdata

CASES = "tests/cases"


def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_cosine_amplitude_and_phase():
    time = uneven_time(24e-9, 40000)
    signal = 0.3 * np.cos(2 * np.pi * 2e9 * time + 0.7)
    (value,) = phasors(time, signal, [2e9], 4e-9, 24e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=2e-3)


def test_sine_lags_cosine():
    time = uneven_time(5e-9, 20000)
    (value,) = phasors(time, np.sin(2 * np.pi * 2e9 * time), [2e9], 4e-9, 5e-9)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=2e-3)


def test_neighbouring_tones_do_not_leak():
    time = uneven_time(24e-9, 60000)
    signal = np.cos(2 * np.pi * 1.95e9 * time) + 1e-2 * np.cos(2 * np.pi * 1.85e9 * time)
    low, tone = phasors(time, signal, [1.85e9, 1.95e9], 4e-9, 24e-9)
    assert abs(low) == pytest.approx(1e-2, rel=1e-2)
    assert abs(tone) == pytest.approx(1.0, rel=1e-3)


def test_one_nanosecond_window_refused_for_two_tone():
    time = uneven_time(5e-9, 20000)
    signal = np.cos(2 * np.pi * 1.95e9 * time)
    with pytest.raises(MeasurementError, match="whole number"):
        phasors(time, signal, [1.85e9, 1.95e9, 2.05e9, 2.15e9], 4e-9, 5e-9)


def test_window_outside_record_refused():
    time = uneven_time(5e-9, 2000)
    with pytest.raises(MeasurementError, match="outside"):
        phasors(time, np.zeros_like(time), [2e9], 4e-9, 6e-9)


def test_too_few_points_refused():
    time = np.linspace(0, 5e-9, 6)
    with pytest.raises(MeasurementError, match="resolve"):
        phasors(time, np.zeros_like(time), [27e9], 4e-9, 5e-9)


def test_wrdata_reads_two_vectors(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "two.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, (first, second) = read_wrdata(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(second, 3 * time)
    assert np.allclose(first, 2 * time)


@pytest.mark.parametrize("name, columns", [
    ("garbled_wrdata.txt", 1),
    ("mismatched_time_wrdata.txt", 2),
    ("absent_wrdata.txt", 1),
])
def test_bad_wrdata_refused(name, columns):
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/{name}", columns)


def test_wrong_column_count_refused(tmp_path):
    path = tmp_path / "one.txt"
    np.savetxt(path, np.column_stack([np.arange(4.0), np.arange(4.0)]))
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, 2)


def simulator_like_time(stop, step=2e-12):
    """Steps of 2 ps with one short step, as ngspice leaves at a breakpoint."""
    time = np.arange(0.0, stop + step / 2, step)
    return np.sort(np.concatenate([time, [1.0e-9 + 0.56e-12]]))


def two_tones(time, product=1e-4):
    return (0.1 * np.sin(2 * np.pi * 1.95e9 * time) + 0.1 * np.sin(2 * np.pi * 2.05e9 * time)
            + product * np.cos(2 * np.pi * 1.85e9 * time + 0.4))


def test_points_reader_amplitude_and_phase():
    time = uneven_time(24e-9, 40000)
    signal = 0.3 * np.cos(2 * np.pi * 2e9 * time + 0.7)
    (value,) = phasors_on_points(time, signal, [2e9], 4e-9, 24e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-4)


def test_points_reader_leaves_empty_bins_empty():
    # the resampling reader puts the tones' interpolation error one bin away
    time = simulator_like_time(24e-9)
    signal = two_tones(time)
    bins = [1.85e9, 1.95e9, 2.0e9]
    low, tone, empty = phasors_on_points(time, signal, bins, 4e-9, 24e-9)
    assert abs(low) == pytest.approx(1e-4, rel=1e-3)
    assert np.angle(low) == pytest.approx(0.4, abs=1e-3)
    assert abs(tone) == pytest.approx(0.1, rel=1e-4)
    assert abs(empty) < 1e-10
    resampled = phasors(time, signal, bins, 4e-9, 24e-9)[2]
    assert abs(resampled) > 100 * abs(empty)


def test_points_reader_refusals():
    time = simulator_like_time(24e-9)
    signal = two_tones(time)
    with pytest.raises(MeasurementError, match="outside"):
        phasors_on_points(time, signal, [2e9], 10e-9, 30e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        phasors_on_points(time, signal, [1.95e9], 4e-9, 14e-9)
    repeated = time.copy()
    repeated[5000] = repeated[4999]
    with pytest.raises(MeasurementError, match="does not rise"):
        phasors_on_points(repeated, signal, [2e9], 4e-9, 20e-9)
    with pytest.raises(MeasurementError, match="cannot resolve"):
        phasors_on_points(time[::200], signal[::200], [2e9], 4e-9, 20e-9)
    with pytest.raises(MeasurementError, match="shape"):
        phasors_on_points(time, signal[:-1], [2e9], 4e-9, 24e-9)
