import numpy as np
import pytest

from festoon import MeasurementError
from festoon.records import load_wrdata


def test_two_blocks_of_three(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    table = np.column_stack([frequency, [1, 2, 3], [0, 0, 1], frequency, [4, 5, 6], [1, 1, 0]])
    np.savetxt(tmp_path / "s.dat", table)
    scale, data = load_wrdata(tmp_path / "s.dat", 2, 3, "frequency")
    assert np.array_equal(scale, frequency)
    assert data[2, 4] == 6


def test_falling_scale_refused(tmp_path):
    np.savetxt(tmp_path / "s.dat", np.column_stack([[2.0, 1.0], [0.0, 0.0]]))
    with pytest.raises(MeasurementError, match="does not rise"):
        load_wrdata(tmp_path / "s.dat", 1, 2, "frequency")


def test_wrong_width_refused(tmp_path):
    np.savetxt(tmp_path / "s.dat", np.column_stack([[1.0, 2.0], [0.0, 0.0], [0.0, 0.0]]))
    with pytest.raises(MeasurementError, match="columns"):
        load_wrdata(tmp_path / "s.dat", 1, 2)
