"""The ngspice wrdata table: a scale column ahead of every vector."""

import numpy as np

from festoon import MeasurementError


def load_wrdata(path, vectors, width, scale="time"):
    """Read a wrdata file of `vectors` vectors, each `width` columns wide.

    Each vector's block starts with the scale (time or frequency), which must
    be the same in every block and rise. Returns (scale, data).
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != vectors * width:
        raise MeasurementError(
            f"{path}: expected {vectors * width} columns for {vectors} vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    column = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(column, data[:, width * k]):
            raise MeasurementError(f"{path}: {scale} columns disagree")
    if np.any(np.diff(column) <= 0):
        raise MeasurementError(f"{path}: {scale} does not rise")
    return column, data
