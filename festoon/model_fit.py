"""Fits of the receiver model's parameters from block-bench phasors."""

from dataclasses import dataclass

import numpy as np

from festoon import MeasurementError
from festoon.iip3 import im3_slope

FIT_HZ = (24e9, 27e9, 30e9)
IF_HZ = 2e9
LOWPASS_HZ = 10e9
CUBIC_SLOPE = 3.0
SLOPE_TOLERANCE = 0.4
LEVEL_KEYS = ("p_in_dbm", "x1", "x2", "im3_low", "im3_high")


def finite(value, what):
    """A complex number from value, refused unless it is finite."""
    try:
        value = complex(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not a number ({value!r})") from error
    if not (np.isfinite(value.real) and np.isfinite(value.imag)):
        raise MeasurementError(f"{what} is not finite ({value})")
    return value


def _phasor(value, what):
    value = finite(value, what)
    if value == 0:
        raise MeasurementError(f"{what} has no usable amplitude")
    return value


def linear_ratio(outputs, inputs):
    """Complex mean of output over input phasors, tone by tone."""
    outputs, inputs = list(outputs), list(inputs)
    if not outputs or len(outputs) != len(inputs):
        raise MeasurementError(
            f"{len(outputs)} output and {len(inputs)} input phasors do not pair up")
    ratios = [_phasor(out, "output phasor") / _phasor(into, "input phasor")
              for out, into in zip(outputs, inputs)]
    return complex(np.mean(ratios))


def intercept_amplitude(a3):
    """Peak input amplitude a tone at which the cubic's IM3 meets the fundamental."""
    return float(np.sqrt(4.0 / (3.0 * abs(_phasor(a3, "a3")))))


def cubic_a3(x1, x2, im3_low, im3_high):
    """a3 of y = x + a3 x^3 from both IM3 products, all phasors at its input.

    Returns the a3 of larger magnitude (the lower IIP3) and its intercept
    amplitude in volts peak.
    """
    x1, x2 = _phasor(x1, "tone f1"), _phasor(x2, "tone f2")
    low = 4.0 / 3.0 * _phasor(im3_low, "IM3 at 2 f1 - f2") / (x1 ** 2 * np.conj(x2))
    high = 4.0 / 3.0 * _phasor(im3_high, "IM3 at 2 f2 - f1") / (x2 ** 2 * np.conj(x1))
    a3 = complex(low if abs(low) >= abs(high) else high)
    return a3, intercept_amplitude(a3)


@dataclass
class CubicFit:
    a3: complex
    amplitude: float
    p_in_dbm: float
    slope_low: float
    slope_high: float


def _level(record, what):
    if not isinstance(record, dict):
        raise MeasurementError(f"{what} is not a record")
    missing = [key for key in LEVEL_KEYS if key not in record]
    if missing:
        raise MeasurementError(f"{what} lacks {missing}")
    p_in = record["p_in_dbm"]
    if not isinstance(p_in, (int, float)) or not np.isfinite(p_in):
        raise MeasurementError(f"{what} has level {p_in!r}")
    return record


def checked_slope(p_low_dbm, im3_at_low, p_high_dbm, im3_at_high, what):
    """IM3 slope between two levels, refused unless it is cubic."""
    slope = im3_slope(p_low_dbm, im3_at_low, p_high_dbm, im3_at_high)
    if abs(slope - CUBIC_SLOPE) > SLOPE_TOLERANCE:
        raise MeasurementError(
            f"{what} rises {slope:.2f} dB/dB between {p_low_dbm:g} and {p_high_dbm:g} dBm, "
            f"not {CUBIC_SLOPE:g} +- {SLOPE_TOLERANCE:g}, so it is not a cubic product")
    return slope


def two_level_a3(low, high):
    """a3 from two levels a tone, the one of lower IIP3, once both products are cubic.

    Each level is a record of p_in_dbm (per tone), x1, x2 (the tones at the
    nonlinearity's input) and im3_low, im3_high (the products referred to
    that input).
    """
    low, high = _level(low, "low level"), _level(high, "high level")
    slope_low = checked_slope(low["p_in_dbm"], low["im3_low"], high["p_in_dbm"], high["im3_low"],
                              "IM3 at 2 f1 - f2")
    slope_high = checked_slope(low["p_in_dbm"], low["im3_high"], high["p_in_dbm"],
                               high["im3_high"], "IM3 at 2 f2 - f1")
    fits = []
    for record in (low, high):
        a3, amplitude = cubic_a3(record["x1"], record["x2"], record["im3_low"], record["im3_high"])
        fits.append(CubicFit(a3, amplitude, float(record["p_in_dbm"]), slope_low, slope_high))
    return min(fits, key=lambda fit: fit.amplitude)


def lowpass(f_if=IF_HZ, f_lp=LOWPASS_HZ):
    """The model mixer's two first-order sections at f_if."""
    return 1.0 / (1.0 + 1j * f_if / f_lp) ** 2


def mixer_gain_phase(ratio, f_if=IF_HZ, f_lp=LOWPASS_HZ):
    """Model gain and LO phase in degrees from r = V_if / V_port.

    The model gives V_if = V_port exp(-j phase) gain H_lp(f_if).
    """
    scaled = _phasor(ratio, "mixer ratio") / lowpass(f_if, f_lp)
    return float(abs(scaled)), float(-np.degrees(np.angle(scaled)))


def amplifier_setting(measured, model):
    """gm and theta (radians) so that a model of transfer T at gm = 1 gives H."""
    scaled = _phasor(measured, "measured IF gain") / _phasor(model, "model transfer")
    return float(abs(scaled)), float(np.angle(scaled))


def interpolate(frequency, table):
    """Linear interpolation of a fitted value (complex allowed) between fit frequencies."""
    if len(table) < 2:
        raise MeasurementError("interpolation needs at least two fit frequencies")
    points = sorted(table)
    values = [finite(table[point], f"fitted value at {point:.6g} Hz") for point in points]
    if not points[0] - 1.0 <= frequency <= points[-1] + 1.0:
        raise MeasurementError(
            f"{frequency:.6g} Hz lies outside the fit frequencies "
            f"{points[0]:.6g} to {points[-1]:.6g} Hz")
    frequency = min(max(frequency, points[0]), points[-1])
    real = np.interp(frequency, points, [value.real for value in values])
    imag = np.interp(frequency, points, [value.imag for value in values])
    return complex(real, imag)


def without_single_tones(two_tone, first, second, scale):
    """Two-tone phasors less what each tone alone puts in the same bins.

    With the LO on, the gain drifts for tens of ns and each tone's skirts
    land on the IM3 bins. The skirts are linear in the tone, so runs with
    each tone alone (at a level scale times lower in amplitude) hold them
    exactly, and only the products of both tones are left.
    """
    if not set(two_tone) <= set(first) or not set(two_tone) <= set(second):
        raise MeasurementError("the single-tone runs lack bins of the two-tone run")
    if not np.isfinite(scale) or scale <= 0:
        raise MeasurementError(f"level scale {scale!r} is not positive")
    return {key: finite(two_tone[key], f"two-tone bin {key}")
            - scale * (finite(first[key], f"first tone's bin {key}")
                       + finite(second[key], f"second tone's bin {key}"))
            for key in two_tone}


def interpolate_polar(frequency, table):
    """Interpolation of a complex fitted value in magnitude and in unwrapped phase.

    A straight complex line between two values of similar magnitude but
    phases tens of degrees apart shrinks the magnitude midway, so the
    magnitude and the phase are interpolated each on its own.
    """
    if len(table) < 2:
        raise MeasurementError("interpolation needs at least two fit frequencies")
    points = sorted(table)
    values = [finite(table[point], f"fitted value at {point:.6g} Hz") for point in points]
    magnitude = interpolate(frequency, dict(zip(points, [abs(value) for value in values]))).real
    nonzero = [index for index, value in enumerate(values) if value != 0]
    if not nonzero:
        return 0j
    # a zero has no phase of its own, so it takes its nearest neighbour's
    angles = [np.angle(values[min(nonzero, key=lambda other: abs(other - index))])
              for index in range(len(values))]
    phase = interpolate(frequency, dict(zip(points, np.unwrap(angles)))).real
    return complex(magnitude * np.exp(1j * phase))


def mixer_a3_at_output(product, gains, tones, if_a3):
    """a3 shared by both mixers, from one IM3 product at the receiver's output.

    The IF nodes cannot be read at the IM3 bins, because the LO's feedthrough
    there is far larger than the products, so the product is read at the
    output and referred back. product is the drift-free output phasor;
    for each path, gains holds the chain's V_out / V_ifnode at the product's
    frequency, tones the IF-node phasors (a, b) of the product (3/4) a3 a^2
    conj(b), and if_a3 the chain's own a3 referred to its IF node.
    """
    if set(gains) != set(tones) or set(gains) != set(if_a3) or not gains:
        raise MeasurementError("gains, tones and chain a3 must name the same paths")
    basis = {path: _phasor(gains[path], f"{path} chain gain") * 0.75
             * _phasor(tones[path][0], f"{path} tone")**2
             * np.conj(_phasor(tones[path][1], f"{path} tone")) for path in gains}
    total = sum(basis.values())
    if abs(total) == 0:
        raise MeasurementError("the paths' products cancel at the output")
    chain = sum(finite(if_a3[path], f"{path} chain a3") * basis[path] for path in basis)
    return complex((_phasor(product, "output IM3 product") - chain) / total)


def port_impedances(admittance, emf, v_thru, v_coupled, source_ohm=50.0):
    """Loads on the coupler's through and coupled ports that give the measured voltages.

    admittance is the coupler's 3 x 3 Y matrix (ports IN, THRU, CPL, current
    into each port), emf the source's phasor behind source_ohm at IN, and
    v_thru and v_coupled the port voltages measured with the mixers on.
    """
    matrix = np.asarray(admittance, dtype=complex)
    if matrix.shape != (3, 3) or not np.all(np.isfinite(matrix)):
        raise MeasurementError(f"coupler admittance is not a finite 3 x 3 matrix: {matrix}")
    emf = _phasor(emf, "source EMF")
    v_thru = _phasor(v_thru, "through port voltage")
    v_coupled = _phasor(v_coupled, "coupled port voltage")
    if not np.isfinite(source_ohm) or source_ohm <= 0:
        raise MeasurementError(f"source resistance {source_ohm!r} is not positive")
    v_in = ((emf / source_ohm - matrix[0, 1] * v_thru - matrix[0, 2] * v_coupled)
            / (matrix[0, 0] + 1.0 / source_ohm))
    loads = []
    for row, voltage in ((1, v_thru), (2, v_coupled)):
        into_coupler = matrix[row, 0] * v_in + matrix[row, 1] * v_thru + matrix[row, 2] * v_coupled
        if abs(into_coupler) == 0:
            raise MeasurementError("a port draws no current, so its load is open")
        loads.append(complex(-voltage / into_coupler))
    return tuple(loads)
