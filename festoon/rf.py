"""Conversion gain, image rejection, S11 and the in-circuit IF gain solve."""

import numpy as np

from festoon import MeasurementError


def _magnitude(value, what):
    magnitude = abs(value)
    if not np.isfinite(magnitude) or magnitude <= 0:
        raise MeasurementError(f"{what} has no usable amplitude ({value})")
    return magnitude


def available_power_w(emf_peak, source_ohm):
    """Available power of a sine source of peak EMF behind source_ohm."""
    if source_ohm <= 0:
        raise MeasurementError("source resistance must be positive")
    return _magnitude(emf_peak, "source EMF") ** 2 / (8.0 * source_ohm)


def dbm(power_w):
    if not power_w > 0:
        raise MeasurementError(f"power {power_w} W is not positive")
    return 10.0 * np.log10(power_w / 1e-3)


def conversion_gain_db(v_out_peak, load_ohm, emf_peak, source_ohm):
    """10 log(P_out / P_avail), P_out from the differential output phasor."""
    p_out = _magnitude(v_out_peak, "output") ** 2 / (2.0 * load_ohm)
    return 10.0 * np.log10(p_out / available_power_w(emf_peak, source_ohm))


def image_rejection_db(v_desired, v_image):
    """Output of the desired tone over that of an equal image tone."""
    return 20.0 * np.log10(_magnitude(v_desired, "desired output")
                           / _magnitude(v_image, "image output"))


def s11_db(v_port, i_port, z0=50.0):
    """Return loss from the port voltage and the current flowing into the port."""
    incident = (v_port + z0 * i_port) / 2.0
    reflected = (v_port - z0 * i_port) / 2.0
    return 20.0 * np.log10(_magnitude(reflected, "reflected wave")
                           / _magnitude(incident, "incident wave"))


def path_gains(v_i, v_q, v_out):
    """Solve V_out = H_I V_I + H_Q V_Q from two runs at one IF frequency.

    v_i, v_q and v_out are pairs of phasors, one of each run (desired and
    image tone). Returns (H_I, H_Q).
    """
    matrix = np.array([[v_i[0], v_q[0]], [v_i[1], v_q[1]]], dtype=complex)
    if matrix.shape != (2, 2) or len(v_out) != 2:
        raise MeasurementError("the solve needs exactly two runs")
    scale = np.max(np.abs(matrix))
    if not np.isfinite(scale) or scale <= 0:
        raise MeasurementError("IF node phasors are zero or not finite")
    if abs(np.linalg.det(matrix / scale)) < 1e-3:
        raise MeasurementError("the two runs give dependent IF node phasors")
    gains = np.linalg.solve(matrix, np.asarray(v_out, dtype=complex))
    return complex(gains[0]), complex(gains[1])


def pair_share(v_a, v_b):
    """Share left by two matched paths of equal drive, with their gain and phase error.

    Through an ideal quadrature hybrid the desired tone adds H_I + H_Q and the
    image H_I - H_Q, so the image share of unequal I and Q paths is
    |V_Q - V_I| / |V_Q + V_I|. The same ratio serves the two sides of a
    differential output, with one side negated. Returns (share, b over a in
    dB, b less a in degrees).
    """
    v_i, v_q = v_a, v_b
    scale = _magnitude(v_i, "first output") + _magnitude(v_q, "second output")
    total = _magnitude(v_q + v_i, "sum of the paths")
    if total < 1e-6 * scale:
        raise MeasurementError("the paths cancel, so one of them is crossed or dead")
    ratio = v_q / v_i
    return (float(abs(v_q - v_i) / total), float(20.0 * np.log10(abs(ratio))),
            float(np.degrees(np.angle(ratio))))


def largest_abs_difference(differences):
    """The entry of largest magnitude, as a magnitude (for delta and errors)."""
    values = np.asarray(list(differences), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite differences to judge")
    return float(np.max(np.abs(values)))
