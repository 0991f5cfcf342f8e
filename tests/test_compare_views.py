import os

import numpy as np
import pytest

from flow.compare_views import INPUTS, ViewError, compare, run
from flow.logic_view import read_cells, read_liberty, to_logic

CASES = "tests/cases"
TRANSISTOR = "build/rx_ctrl.spice"
LOGIC = "build/rx_ctrl_logic.spice"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PORTS = ("RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0 MIX_OFF AUX_ON "
         "TEST_I TEST_I_N TEST_Q TEST_Q_N MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7 "
         "MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7").split()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


# the built views over all 256 codes, at the kit's tt models
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return run(TRANSISTOR, LOGIC, tmp_path_factory.mktemp("views"), pdk_root())


def test_built_views_agree_at_every_code(built):
    assert sorted(built) == sorted(PORTS[len(INPUTS):])
    assert all(len(levels) == 2 ** len(INPUTS) for pair in built.values() for levels in pair)
    assert compare(built) == []


def test_every_output_takes_both_levels(built):
    for name, (transistor, _) in built.items():
        assert transistor.min() < 0.1 and transistor.max() > 1.1, name


def test_known_codes(built):
    # RST_N TEST_EN high, PATH_SEL 01: mixers off, test path into I
    code = 0b11_01_1_000
    assert built["MIX_OFF"][0][code] > 1.1 and built["MIX_OFF"][1][code] > 1.1
    assert built["TEST_I"][0][code] > 1.1 and built["TEST_Q"][0][code] < 0.1
    # RST_N high, MON_SEL 011 enables monitor 3 alone
    code = 0b10_00_1_011
    assert [name for name in PORTS if name.startswith("MON_EN") and built[name][1][code] > 1.1] == \
        ["MON_EN3", "MON_EN_N1", "MON_EN_N2", "MON_EN_N4", "MON_EN_N5", "MON_EN_N6", "MON_EN_N7"]


# a nand2 in place of the nor2 that drives MON_EN7
def test_wrong_gate_is_caught(tmp_path):
    with open(os.path.join(pdk_root(), LIBERTY)) as handle:
        cells = read_cells(read_liberty(handle.read()))
    with open(f"{CASES}/ctrl_wrong_gate.v") as handle:
        wrong = to_logic(handle.read(), cells, PORTS)
    (tmp_path / "wrong.spice").write_text(wrong)
    problems = compare(run(TRANSISTOR, tmp_path / "wrong.spice", tmp_path / "work", pdk_root()))
    assert problems
    assert all(problem.startswith("MON_EN7 is ") for problem in problems)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ViewError, match="cannot read"):
        run(f"{CASES}/no_such.spice", LOGIC, tmp_path, pdk_root())
    with pytest.raises(ViewError, match="cannot read"):
        run(TRANSISTOR, f"{CASES}/no_such.spice", tmp_path, pdk_root())


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(ViewError, match="cannot read"):
        run(TRANSISTOR, f"{CASES}/ctrl_logic_binary.spice", tmp_path, pdk_root())


def test_netlist_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(ViewError, match="ngspice"):
        run(TRANSISTOR, f"{CASES}/ctrl_logic_undefined_model.spice", tmp_path, pdk_root())


def test_other_ports_fail(tmp_path):
    with open(f"{CASES}/ctrl_small.v") as handle:
        small = handle.read()
    with open(f"{CASES}/ctrl_cells.lib") as handle:
        cells = read_cells(read_liberty(handle.read()))
    (tmp_path / "small.spice").write_text(to_logic(small, cells))
    with pytest.raises(ViewError, match="ports differ"):
        run(TRANSISTOR, tmp_path / "small.spice", tmp_path, pdk_root())


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ViewError, match="kit file"):
        run(TRANSISTOR, LOGIC, tmp_path, str(tmp_path / "nokit"))


# the comparison alone
def levels(transistor, logic):
    return {"OUT": (np.array(transistor), np.array(logic))}


def test_equal_rails_pass():
    assert compare(levels([0.0, 1.2, 0.11, 1.09], [0.0, 1.2, 0.0, 1.2])) == []


@pytest.mark.parametrize("transistor, logic", [([1.2], [0.0]), ([0.0], [1.2])])
def test_different_levels_fail_in_both_orders(transistor, logic):
    (problem,) = compare(levels(transistor, logic))
    assert "OUT is" in problem and "RST_N=0" in problem


@pytest.mark.parametrize("transistor, logic, view", [([0.6], [1.2], "transistor"), ([1.2], [1.0], "logic"),
                                                     ([0.13], [0.0], "transistor")])
def test_level_off_the_rails_fails(transistor, logic, view):
    problems = compare(levels(transistor, logic))
    assert any(f"of the {view} view" in problem for problem in problems)
