import subprocess
import sys

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.stability import least_mu, mixed_mode, mu_factor, read_sparameters

CASES = "tests/cases"


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_matched_pad_gives_one_over_gain_squared():
    # 6 dB matched pad: mu = 1 / |S21|^2 = 4
    assert mu_factor(two_port(0, 0.5, 0.5, 0))[0] == pytest.approx(4.0, rel=1e-12)


def test_unilateral_amplifier_in_both_port_orders():
    # mu = (1 - |S11|^2) / |S22 - S11 S22 conj(S11)|
    forward = mu_factor(two_port(0.5, 0, 10, 0.3))[0]
    reversed_ports = mu_factor(two_port(0.3, 10, 0, 0.5))[0]
    assert forward == pytest.approx(0.75 / 0.225, rel=1e-12)
    assert reversed_ports == pytest.approx(0.91 / 0.455, rel=1e-12)


def test_negative_resistance_port_is_unstable():
    assert mu_factor(two_port(1.2, 0.1, 0.1, 0))[0] < 1


def test_matched_isolated_port_is_stable():
    assert mu_factor(two_port(0, 0, 0, 0))[0] == np.inf


def test_mu_of_a_stack_keeps_frequency_order():
    stack = np.array([two_port(0, 0.5, 0.5, 0), two_port(0, 0.25, 0.25, 0)])
    assert np.allclose(mu_factor(stack), [4.0, 16.0])


def straight_lines(a, b):
    """Line 1 to 3 with transmission a, line 2 to 4 with b, all matched."""
    s = np.zeros((4, 4), dtype=complex)
    s[2, 0] = s[0, 2] = a
    s[3, 1] = s[1, 3] = b
    return s


def test_unequal_lines_convert_modes():
    differential, common, diff_from_common, common_from_diff = mixed_mode(straight_lines(0.8, 0.4))
    assert differential[0, 1, 0] == pytest.approx(0.6)
    assert common[0, 1, 0] == pytest.approx(0.6)
    assert diff_from_common[0, 1, 0] == pytest.approx(0.2)
    assert common_from_diff[0, 1, 0] == pytest.approx(0.2)


def test_crossed_lines_invert_only_the_differential_mode():
    s = np.zeros((4, 4), dtype=complex)
    s[3, 0] = s[0, 3] = 0.5
    s[2, 1] = s[1, 2] = 0.5
    differential, common, _, _ = mixed_mode(s)
    assert differential[0, 1, 0] == pytest.approx(-0.5)
    assert common[0, 1, 0] == pytest.approx(0.5)


def test_mixed_mode_round_trip():
    rng = np.random.default_rng(7)
    differential = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    common = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    block = np.zeros((4, 4), dtype=complex)
    block[:2, :2] = differential
    block[2:, 2:] = common
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    single_ended = transform.T @ block @ transform
    got_differential, got_common, diff_from_common, common_from_diff = mixed_mode(single_ended)
    assert np.allclose(got_differential[0], differential)
    assert np.allclose(got_common[0], common)
    assert np.allclose(diff_from_common[0], 0)
    assert np.allclose(common_from_diff[0], 0)


@pytest.mark.parametrize("named, expected", [
    ({"dm": [2.0, 1.5], "cm": [1.2, 3.0]}, ("cm", 1.2)),
    ({"cm": [1.2, 3.0], "dm": [2.0, 1.5]}, ("cm", 1.2)),
    ({"dm": [0.9, 4.0], "cm": [1.1, 1.3]}, ("dm", 0.9)),
    ({"cm": [1.1, 1.3], "dm": [0.9, 4.0]}, ("dm", 0.9)),
])
def test_least_mu_picks_the_worst_in_either_order(named, expected):
    name, value = least_mu(named)
    assert (name, value) == (expected[0], pytest.approx(expected[1]))


def test_least_mu_refuses_nothing_or_nan():
    with pytest.raises(MeasurementError):
        least_mu({})
    with pytest.raises(MeasurementError):
        least_mu({"dm": [1.2, np.nan]})


def test_wrong_matrix_shape_refused():
    with pytest.raises(MeasurementError):
        mu_factor(np.zeros((3, 3)))
    with pytest.raises(MeasurementError):
        mixed_mode(np.zeros((2, 2)))


def write_sparameters(path, frequency, matrices):
    ports = matrices.shape[1]
    columns = []
    for row in range(ports):
        for column in range(ports):
            values = matrices[:, row, column]
            columns += [frequency, values.real, values.imag]
    np.savetxt(path, np.column_stack(columns))


def test_read_keeps_row_and_column_order(tmp_path):
    frequency = np.array([1e8, 1e9, 6e10])
    matrices = np.array([two_port(0.1, 0.2j, 3.0, 0.4)] * 3)
    path = tmp_path / "two.dat"
    write_sparameters(path, frequency, matrices)
    read_frequency, read_matrices = read_sparameters(path, 2)
    assert np.allclose(read_frequency, frequency)
    assert read_matrices[1, 0, 1] == pytest.approx(0.2j)
    assert read_matrices[1, 1, 0] == pytest.approx(3.0)


@pytest.mark.parametrize("name", [
    "stability_garbled.dat",
    "stability_short.dat",
    "stability_frequency_mismatch.dat",
    "stability_absent.dat",
])
def test_bad_sparameter_files_refused(name):
    with pytest.raises(MeasurementError):
        read_sparameters(f"{CASES}/{name}", 2)


def run_post(path):
    return subprocess.run([sys.executable, "bench/stability_post.py", str(path)],
                          capture_output=True, text=True)


def test_post_prints_mu_of_a_pad_pair(tmp_path):
    frequency = np.geomspace(1e8, 3.16e11, 5)
    matrices = np.array([straight_lines(0.5, 0.5)] * 5)
    path = tmp_path / "pads.dat"
    write_sparameters(path, frequency, matrices)
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mu_min"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["mu_min_dm"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["mu_min_cm"]) == pytest.approx(4.0, rel=1e-3)


def test_post_takes_the_worse_mode(tmp_path):
    # Crossed pads of 0.5 and straight pads of 0.25 leave a differential gain
    # of 0.25 and a common-mode gain of 0.75, so the common mode decides.
    frequency = np.geomspace(1e8, 3.16e11, 5)
    s = straight_lines(0.25, 0.25)
    s[3, 0] = s[0, 3] = 0.5
    s[2, 1] = s[1, 2] = 0.5
    path = tmp_path / "mixed.dat"
    write_sparameters(path, frequency, np.array([s] * 5))
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mu_min_dm"]) == pytest.approx(16.0, rel=1e-3)
    assert float(figures["mu_min_cm"]) == pytest.approx(1 / 0.75 ** 2, rel=1e-3)
    assert float(figures["mu_min"]) == pytest.approx(1 / 0.75 ** 2, rel=1e-3)


def test_post_names_where_the_least_mu_sits(tmp_path):
    # Matched pads of 0.5 give mu 4, and 0.8 at the middle point gives 1.5625.
    frequency = np.geomspace(1e8, 3.16e11, 5)
    gains = [0.5, 0.5, 0.8, 0.5, 0.5]
    path = tmp_path / "middle.dat"
    write_sparameters(path, frequency, np.array([straight_lines(g, g) for g in gains]))
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mu_min"]) == pytest.approx(1 / 0.8 ** 2, rel=1e-3)
    assert float(figures["mu_min_ghz"]) == pytest.approx(frequency[2] / 1e9, rel=1e-3)
    assert float(figures["mu_min_s21_db"]) == pytest.approx(20 * np.log10(0.8), abs=0.01)


@pytest.mark.parametrize("top_hz", [6.4e10, 3e10])
def test_post_refuses_a_sweep_that_stops_short(tmp_path, top_hz):
    frequency = np.geomspace(1e8, top_hz, 5)
    path = tmp_path / "short.dat"
    write_sparameters(path, frequency, np.array([straight_lines(0.5, 0.5)] * 5))
    result = run_post(path)
    assert result.returncode != 0
    assert "mu_min" not in result.stdout


def test_post_refuses_a_missing_file(tmp_path):
    result = run_post(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "mu_min" not in result.stdout
