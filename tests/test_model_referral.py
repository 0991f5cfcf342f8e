import numpy as np
import pytest

from festoon import MeasurementError
from festoon.model_fit import mixer_a3_at_output, without_single_tones

LOW, HIGH = 1.75e9, 2.5e9


def test_skirts_taken_out_at_both_levels():
    skirt = {LOW: 1e-4 * np.exp(0.4j), HIGH: 2e-4 * np.exp(-1.1j)}
    first = {LOW: 0.7 * skirt[LOW], HIGH: 0.2 * skirt[HIGH]}
    second = {LOW: 0.3 * skirt[LOW], HIGH: 0.8 * skirt[HIGH]}
    product = {LOW: 3e-6 * np.exp(2.0j), HIGH: 5e-6 * np.exp(0.5j)}
    for scale in (1.0, 2.0):
        two_tone = {key: scale * skirt[key] + scale ** 3 * product[key] for key in skirt}
        clean = without_single_tones(two_tone, first, second, scale)
        for key in skirt:
            assert clean[key] == pytest.approx(scale ** 3 * product[key], rel=1e-9)


def test_skirts_at_the_wrong_scale_leave_them_in():
    two_tone = {LOW: 2e-4 + 0j}
    first, second = {LOW: 1e-4 + 0j}, {LOW: 0j}
    assert abs(without_single_tones(two_tone, first, second, 1.0)[LOW]) == pytest.approx(1e-4)
    assert abs(without_single_tones(two_tone, first, second, 2.0)[LOW]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, scale", [({}, 1.0), ({LOW: np.nan}, 1.0), ({LOW: 0j}, 0.0),
                                          ({LOW: 0j}, -1.0)])
def test_garbled_single_tones_refused(first, scale):
    with pytest.raises(MeasurementError):
        without_single_tones({LOW: 1e-5 + 0j}, first, {LOW: 0j}, scale)


def output_product(a3_mixer, a3_chain, gains, tones):
    return sum(gains[p] * 0.75 * (a3_mixer + a3_chain[p]) * tones[p][0] ** 2 * np.conj(tones[p][1])
               for p in gains)


GAINS = {"I": 3.1 * np.exp(0.8j), "Q": 3.0 * np.exp(-0.8j)}
TONES = {"I": (0.02 * np.exp(0.3j), 0.021 * np.exp(1.2j)),
         "Q": (0.016 * np.exp(-1.3j), 0.017 * np.exp(-0.2j))}


@pytest.mark.parametrize("a3_mixer", [-2.5 + 0.4j, 2.5 - 0.4j, -5.0 + 0.8j])
def test_mixer_a3_back_from_the_output(a3_mixer):
    chain = {"I": -0.3 + 0.1j, "Q": -0.35 - 0.05j}
    product = output_product(a3_mixer, chain, GAINS, TONES)
    assert mixer_a3_at_output(product, GAINS, TONES, chain) == pytest.approx(a3_mixer, rel=1e-9)


def test_chain_share_is_taken_off_not_added():
    chain = {"I": -1.0 + 0j, "Q": -1.0 + 0j}
    product = output_product(-1.0, chain, GAINS, TONES)
    assert mixer_a3_at_output(product, GAINS, TONES, chain) == pytest.approx(-1.0)
    assert mixer_a3_at_output(product, GAINS, TONES, {"I": 0j, "Q": 0j}) == pytest.approx(-2.0)


@pytest.mark.parametrize("garble", ["missing path", "zero tone", "nan gain", "zero product"])
def test_garbled_referral_refused(garble):
    gains, tones, chain = dict(GAINS), dict(TONES), {"I": 0j, "Q": 0j}
    product = output_product(-1.0, chain, gains, tones)
    if garble == "missing path":
        del gains["Q"]
    elif garble == "zero tone":
        tones["I"] = (0j, tones["I"][1])
    elif garble == "nan gain":
        gains["I"] = complex(np.nan, 0)
    else:
        product = 0j
    with pytest.raises(MeasurementError):
        mixer_a3_at_output(product, gains, tones, chain)


def port_voltages(admittance, emf, loads, source_ohm=50.0):
    """Solve the coupler with the source at IN and loads at THRU and CPL."""
    matrix = np.array(admittance, dtype=complex)
    matrix[0, 0] += 1 / source_ohm
    matrix[1, 1] += 1 / loads[0]
    matrix[2, 2] += 1 / loads[1]
    return np.linalg.solve(matrix, np.array([emf / source_ohm, 0, 0]))


COUPLER = np.array([[0.012 - 0.010j, -0.006 + 0.011j, 0.002 + 0.009j],
                    [-0.006 + 0.011j, 0.013 - 0.012j, -0.001 + 0.004j],
                    [0.002 + 0.009j, -0.001 + 0.004j, 0.011 - 0.008j]])


@pytest.mark.parametrize("loads", [(35 - 50j, 85 - 15j), (85 - 15j, 35 - 50j), (20 - 70j, 20 - 70j)])
def test_port_loads_back_from_voltages(loads):
    from festoon.model_fit import port_impedances
    _, v_thru, v_coupled = port_voltages(COUPLER, 0.02j, loads)
    found = port_impedances(COUPLER, 0.02j, v_thru, v_coupled)
    assert found[0] == pytest.approx(loads[0], rel=1e-9)
    assert found[1] == pytest.approx(loads[1], rel=1e-9)


@pytest.mark.parametrize("garble", ["shape", "nan", "zero voltage", "source"])
def test_garbled_port_solve_refused(garble):
    from festoon.model_fit import port_impedances
    matrix, emf, v_thru, v_coupled, source = COUPLER, 0.02j, 0.01 + 0j, 0.01j, 50.0
    if garble == "shape":
        matrix = COUPLER[:2]
    elif garble == "nan":
        matrix = COUPLER.copy()
        matrix[1, 1] = np.nan
    elif garble == "zero voltage":
        v_thru = 0j
    else:
        source = -50.0
    with pytest.raises(MeasurementError):
        port_impedances(matrix, emf, v_thru, v_coupled, source)
