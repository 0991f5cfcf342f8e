"""Mu factor of 2-ports and mixed-mode views of differential 4-ports."""

import numpy as np

from festoon import MeasurementError
from festoon.records import load_wrdata

# Single-ended ports 1 and 2 form the input pair, 3 and 4 the output pair.
# Rows of the transform give d1, d2, c1, c2 from the single-ended waves.
_MIXED = np.array([[1.0, -1.0, 0.0, 0.0],
                   [0.0, 0.0, 1.0, -1.0],
                   [1.0, 1.0, 0.0, 0.0],
                   [0.0, 0.0, 1.0, 1.0]]) / np.sqrt(2.0)


def _as_stack(s, size):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (size, size):
        raise MeasurementError(f"expected {size}x{size} S-matrices, got shape {s.shape}")
    if s.shape[0] == 0:
        raise MeasurementError("no frequency points")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-matrix holds a value that is not finite")
    return s


def mu_factor(s):
    """Edwards-Sinsky mu of one 2x2 S-matrix or of a stack of them.

    mu = (1 - |S11|^2) / (|S22 - det(S) conj(S11)| + |S12 S21|).
    mu > 1 at every frequency means the 2-port is unconditionally stable.
    """
    s = _as_stack(s, 2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        mu = (1.0 - np.abs(s11) ** 2) / denominator
    # A matched, isolated 2-port has a zero denominator and is stable.
    mu = np.where(denominator == 0.0, np.inf, mu)
    return mu


def mixed_mode(s):
    """Split single-ended 4-port S-matrices into (Sdd, Scc, Sdc, Scd).

    Each result is a stack of 2x2 matrices. Sdc holds differential waves out
    for common-mode waves in, Scd the reverse.
    """
    s = _as_stack(s, 4)
    mixed = _MIXED @ s @ _MIXED.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:], mixed[:, :2, 2:], mixed[:, 2:, :2]


def least_mu(named_mu):
    """Name and value of the least mu over several named mu arrays."""
    if not named_mu:
        raise MeasurementError("no mu to compare")
    worst_name, worst = None, np.inf
    for name, mu in named_mu.items():
        mu = np.asarray(mu, dtype=float)
        if mu.size == 0 or np.any(np.isnan(mu)):
            raise MeasurementError(f"mu of {name} is empty or not a number")
        if worst_name is None or mu.min() < worst:
            worst_name, worst = name, float(mu.min())
    return worst_name, worst


def read_sparameters(path, ports):
    """Read an ngspice wrdata file of S_i_j vectors, written row by row.

    The file holds ports^2 complex vectors in the order S_1_1, S_1_2, ...,
    each as three columns (frequency, real, imaginary). Returns the
    frequencies and a stack of ports x ports matrices.
    """
    frequency, data = load_wrdata(path, ports * ports, 3, "frequency")
    if np.any(frequency <= 0):
        raise MeasurementError(f"{path}: frequency is not positive")
    values = data[:, 1::3] + 1j * data[:, 2::3]
    return frequency, values.reshape(-1, ports, ports)
