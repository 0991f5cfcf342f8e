import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.model_sweep import (ModelParameters, parameters_from_json, parameters_to_json,
                                 port_elements, receiver_iip3, sweep)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
A3 = -11.5


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for name in ("rx_mixer_va", "rx_ifamp_va"):
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o",
                        str(folder / f"{name}.osdi")], check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def deck_files(tmp_path_factory):
    """A tt header from the kit and a netlist of the coupler and hybrid, as a command bench gets them."""
    folder = tmp_path_factory.mktemp("deck")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(os.path.expandvars((CASES / "model_header_tt.spice").read_text()))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text() + "\n"
                               for cell in ("rx_ind", "rx_coupler", "rx_hybrid")))
    return header, netlist


def case_parameters(deck_files, osdi, work, mixer_a3=A3, if_a3=0.0):
    data = json.loads((CASES / "model_params.json").read_text())
    for path in ("I", "Q"):
        data[path]["if_a3"] = [if_a3, 0.0]
        for entry in data[path]["mixer"].values():
            entry["a3"] = [mixer_a3, 0.0]
    parameters = parameters_from_json(data, *deck_files, work)
    parameters.frequencies = (27e9,)
    parameters.osdi_folder = osdi
    return parameters


def expected_iip3_dbm(point, parameters):
    """IIP3 of equal real cubics at both IF nodes, from the node amplitudes of the -40 dBm tone.

    The paths add in phase at the output, so each path's IM3 counts with its
    share of the output fundamental.
    """
    shares = {name: abs(parameters.paths[name].if_ratio * point.if_node[name])
              for name in ("I", "Q")}
    node_squared = sum(shares[name] * abs(point.if_node[name]) ** 2
                       for name in shares) / sum(shares.values())
    amplitude_squared = 4.0 / (3.0 * abs(A3))
    return -40.0 + 10.0 * math.log10(amplitude_squared / node_squared)


@pytest.mark.parametrize("mixer_a3, if_a3", [(A3, 0.0), (0.0, A3)])
def test_known_a3_gives_expected_iip3(deck_files, osdi, tmp_path, mixer_a3, if_a3):
    parameters = case_parameters(deck_files, osdi, tmp_path, mixer_a3, if_a3)
    result = sweep(parameters, log=lambda text: None)
    (point,) = result.points
    assert point.iip3_dbm == pytest.approx(expected_iip3_dbm(point, parameters), abs=1.0)
    assert point.im3_slope == pytest.approx(3.0, abs=0.1)
    assert point.irr_db > 15.0

    # the calibrated IF chains give back the H of each path
    rebuilt = sum(parameters.paths[name].if_ratio * point.if_node[name] for name in ("I", "Q"))
    assert abs(point.output) == pytest.approx(math.sqrt(2 * 100 * 1e-7 * 10 ** (point.cg_db / 10)))
    assert point.output == pytest.approx(rebuilt, rel=0.01)

    lines = (tmp_path / "model_sweep.csv").read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1] == "freq_ghz,cg_db,irr_db,iip3_dbm,im3_slope"
    assert lines[2].split(",")[0] == "27"


def test_zero_a3_refused(deck_files, osdi, tmp_path):
    parameters = case_parameters(deck_files, osdi, tmp_path, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="not a cubic|no usable"):
        sweep(parameters, log=lambda text: None)


def test_ngspice_error_raises(deck_files, osdi, tmp_path):
    header, _ = deck_files
    netlist = tmp_path / "no_hybrid.spice"
    netlist.write_text((ROOT / "ip" / "rx_coupler.spice").read_text())
    parameters = case_parameters((header, netlist), osdi, tmp_path / "work")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        sweep(parameters, log=lambda text: None)


def test_missing_fit_frequency_refused(deck_files, osdi, tmp_path):
    parameters = case_parameters(deck_files, osdi, tmp_path)
    del parameters.paths["Q"].mixer_ratio[30e9]
    with pytest.raises(MeasurementError, match="30 GHz"):
        sweep(parameters, log=lambda text: None)


def test_garbled_json_refused(deck_files, tmp_path):
    data = json.loads((CASES / "model_params.json").read_text())
    del data["Q"]["if_ratio"]
    with pytest.raises(MeasurementError):
        parameters_from_json(data, *deck_files, tmp_path)
    data = json.loads((CASES / "model_params.json").read_text())
    data["I"]["mixer"]["27"]["a3"] = ["x", 0]
    with pytest.raises(MeasurementError):
        parameters_from_json(data, *deck_files, tmp_path)


def test_json_round_trip(deck_files, tmp_path):
    data = json.loads((CASES / "model_params.json").read_text())
    parameters = parameters_from_json(data, *deck_files, tmp_path)
    again = parameters_from_json(parameters_to_json(parameters), *deck_files, tmp_path)
    assert again.paths == parameters.paths
    assert isinstance(again, ModelParameters)


def test_port_elements():
    r_port, c_port = port_elements(complex(35, -50), 27e9)
    assert r_port == 35
    assert c_port == pytest.approx(1 / (2 * math.pi * 27e9 * 50))
    with pytest.raises(MeasurementError):
        port_elements(complex(35, 50), 27e9)


def two_levels(im3_db_low, im3_db_high):
    """Output lines at -30 and -20 dBm a tone, fundamentals at 0 and +10 dB."""
    return {level: {"f1": 10 ** (gain / 20), "f2": 10 ** (gain / 20),
                    "low": 10 ** (im3 / 20), "high": 10 ** (im3 / 20)}
            for level, gain, im3 in ((-30.0, 0.0, im3_db_low), (-20.0, 10.0, im3_db_high))}


@pytest.mark.parametrize("levels, slope", [
    (two_levels(-60.0, -29.6), 3.04),
    (two_levels(-59.6, -30.0), 2.96),
])
def test_receiver_iip3_lower_level_in_both_orders(levels, slope):
    iip3, found = receiver_iip3(levels)
    assert iip3 == pytest.approx(-0.2, abs=1e-9)
    assert found == pytest.approx(slope, abs=1e-9)


def test_receiver_iip3_refuses_linear_products():
    with pytest.raises(MeasurementError, match="not a cubic"):
        receiver_iip3(two_levels(-60.0, -50.0))


def test_coupler_admittance_is_reciprocal_and_lossy(deck_files, osdi, tmp_path):
    from festoon.model_sweep import coupler_admittance
    matrices = coupler_admittance(*deck_files, tmp_path, [24e9, 27e9, 30e9], osdi)
    assert sorted(matrices) == [24e9, 27e9, 30e9]
    for matrix in matrices.values():
        assert matrix == pytest.approx(matrix.T, rel=1e-6, abs=1e-9)
        # a passive network absorbs power: its Hermitian part is positive semidefinite
        assert min(np.linalg.eigvalsh((matrix + matrix.conj().T) / 2)) > -1e-9
        # a 3 dB coupler passes about half the power to each of THRU and CPL
        assert 0.005 < abs(matrix[0, 1]) < 0.05
        assert 0.005 < abs(matrix[0, 2]) < 0.05


def test_ports_interpolated_by_path(deck_files, tmp_path):
    from festoon.model_sweep import port_impedance
    data = json.loads((CASES / "model_params.json").read_text())
    parameters = parameters_from_json(data, *deck_files, tmp_path)
    parameters.port_desired = {"I": {24e9: 30 - 40j, 30e9: 40 - 60j}, "Q": {24e9: 50 - 20j, 30e9: 50 - 20j}}
    assert port_impedance(parameters, "I", 27e9, False) == pytest.approx(35 - 50j)
    assert port_impedance(parameters, "Q", 27e9, False) == pytest.approx(50 - 20j)
    assert port_impedance(parameters, "I", 27e9, True) == pytest.approx(parameters.port_image)
    again = parameters_from_json(parameters_to_json(parameters), *deck_files, tmp_path)
    assert again.port_desired["I"][30e9] == pytest.approx(40 - 60j)


def test_mixer_a3_between_fit_points_keeps_its_magnitude():
    from festoon.model_sweep import PathFit, mixer_at
    a3 = {24e9: -12.0 + 0j, 27e9: 12.0 * np.exp(-1j * np.radians(170.0)),
          30e9: 12.0 * np.exp(1j * np.radians(40.0))}
    path = PathFit(if_ratio=1.0, if_a3=0j, mixer_ratio={hz: 0.4 + 0.1j for hz in a3}, mixer_a3=a3)
    _, _, between = mixer_at(path, 28.5e9)
    assert abs(between) == pytest.approx(12.0)
    # -170 deg at 27 GHz turns the short way, by -150 deg, to +40 deg at 30 GHz
    assert np.degrees(np.angle(between)) == pytest.approx(115.0)
