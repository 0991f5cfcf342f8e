import math

import pytest

from flow.logic_view import LibertyError, main, parse_function, read_cells, read_liberty, to_logic
from flow.verilog_to_spice import NetlistError

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


@pytest.fixture(scope="module")
def cells():
    return read_cells(read_liberty(read("ctrl_cells.lib")))


def gate_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("A_")]


def model_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f".model {name} "))


# Liberty functions
def test_function_precedence():
    assert parse_function("!((A1*A2)+B1)") == \
        ("not", ("or", [("and", [("var", "A1"), ("var", "A2")]), ("var", "B1")]))
    assert parse_function("A B + C") == ("or", [("and", [("var", "A"), ("var", "B")]), ("var", "C")])
    assert parse_function("A*B^C") == ("and", [("var", "A"), ("xor", [("var", "B"), ("var", "C")])])
    assert parse_function("A'|!!B") == ("or", [("not", ("var", "A")), ("var", "B")])
    assert parse_function("1") == ("const", 1)


@pytest.mark.parametrize("text", ["A+*B", "(A*B", "A*B)", "", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError):
        parse_function(text)


# timing at the fastest slew, 20 fF, worst arc, and edges over the whole swing
def test_delays_and_edges_from_the_tables(cells):
    inverter = cells["sg13g2_inv_1"]["outputs"]["Y"]["timing"]
    assert inverter["rise"] == pytest.approx(30e-12)
    assert inverter["fall"] == pytest.approx(20e-12)
    assert inverter["rise_edge"] == pytest.approx(40e-12)
    assert inverter["fall_edge"] == pytest.approx(20e-12)
    assert inverter["pull_up"] == pytest.approx(1e3 / math.log(2))
    assert inverter["pull_down"] == pytest.approx(2e3 / math.log(2))


def test_delay_that_does_not_rise_with_load_fails():
    text = read("ctrl_cells.lib").replace('"0.0, 0.04"', '"0.04, 0.04"')
    with pytest.raises(LibertyError, match="does not rise"):
        read_cells(read_liberty(text))


def test_worst_arc_for_each_edge(cells):
    timing = cells["sg13g2_a21oi_1"]["outputs"]["Y"]["timing"]
    assert timing["rise"] == pytest.approx(90e-12)
    assert timing["fall"] == pytest.approx(60e-12)


# a known small netlist
def test_small_netlist_gate_for_gate(cells):
    text = to_logic(read("ctrl_small.v"), cells)
    assert ".subckt small A SEL1 SEL0 Y Y_N VDD VSS" in text
    assert "Ain [A SEL1 SEL0] [d_A d_SEL1 d_SEL0] logic_in" in text
    assert gate_lines(text) == [
        ["A_1__0", "[d_SEL1", "d_A]", "i1", "logic_inner_and"],
        ["A_1__1", "[i1", "d_SEL0]", "n1", "logic_sg13g2_a21oi_1"],
        ["A_2__0", "n1", "d_Y", "logic_sg13g2_inv_1"],
        ["A_3__0", "[~n1", "d_A]", "d_Y_N", "logic_sg13g2_nand2b_1"],
    ]
    assert "d_nor(rise_delay=90.0p fall_delay=60.0p)" in model_line(text, "logic_sg13g2_a21oi_1")
    assert "d_nand(rise_delay=30.0p fall_delay=40.0p)" in model_line(text, "logic_sg13g2_nand2b_1")
    assert "Aout_Y [d_Y] [o_Y] logic_out_sg13g2_inv_1" in text
    assert "Aout_Y_N [d_Y_N] [o_Y_N] logic_out_sg13g2_nand2b_1" in text
    assert "Rout_Y o_Y Y 714" in text
    assert "Rout_Y_N o_Y_N Y_N 505" in text
    assert "t_rise=100.0p t_fall=40.0p" in model_line(text, "logic_out_sg13g2_nand2b_1")


def test_levels_follow_the_supply_parameter(cells):
    text = to_logic(read("ctrl_small.v"), cells)
    assert "in_low={vdd/2} in_high={vdd/2}" in model_line(text, "logic_in")
    assert "out_low=0 out_high={vdd}" in model_line(text, "logic_out_sg13g2_inv_1")


def test_given_port_order(cells):
    text = to_logic(read("ctrl_small.v"), cells, ports=["Y_N", "Y", "SEL0", "SEL1", "A"])
    assert ".subckt small Y_N Y SEL0 SEL1 A VDD VSS" in text
    with pytest.raises(NetlistError, match="missing"):
        to_logic(read("ctrl_small.v"), cells, ports=["Y", "SEL0", "SEL1", "A"])


# cells that cannot be mapped stop the generator
def test_cell_with_state_fails(cells):
    netlist = read("ctrl_small.v").replace("sg13g2_inv_1 _2_ (\n    .A(_0_),\n    .Y(y)\n  );",
                                           "sg13g2_dfrbp_1 _2_ (\n    .CLK(a),\n    .D(_0_),\n    .Q(y)\n  );")
    assert "sg13g2_dfrbp_1" in netlist
    with pytest.raises(NetlistError, match="holds state"):
        to_logic(netlist, cells)


def test_three_state_cell_fails(cells):
    netlist = read("ctrl_small.v").replace("sg13g2_inv_1 _2_ (\n    .A(_0_),\n    .Y(y)\n  );",
                                           "sg13g2_ebufn_2 _2_ (\n    .A(_0_),\n    .TE_B(a),\n    .Z(y)\n  );")
    with pytest.raises(NetlistError, match="three-state"):
        to_logic(netlist, cells)


def test_cell_missing_from_the_liberty_fails(cells):
    with pytest.raises(NetlistError, match="sg13g2_buf_4"):
        to_logic(read("ctrl_unknown_cell.v"), cells)


def test_cell_without_timing_fails(cells):
    bare = dict(cells)
    bare["sg13g2_inv_1"] = {**cells["sg13g2_inv_1"],
                            "outputs": {"Y": {"function": "!(A)", "timing": {"rise": 1e-11, "fall": 1e-11}}}}
    with pytest.raises(NetlistError, match="rise_edge"):
        to_logic(read("ctrl_small.v"), bare)


def test_garbled_netlist_fails(cells):
    with pytest.raises(NetlistError):
        to_logic(read("ctrl_garbled.v"), cells)


def test_pin_that_the_cell_lacks_fails(cells):
    with pytest.raises(NetlistError, match="do not match"):
        to_logic(read("ctrl_extra_pin.v"), cells)


def test_garbled_liberty_fails():
    text = read("ctrl_cells.lib")
    with pytest.raises(LibertyError):
        read_liberty(text[: text.index("cell (sg13g2_a21oi_1)")])
    with pytest.raises(LibertyError):
        read_liberty(text.replace('function : "!(A)";', 'function : "!(A)"'))
    with pytest.raises(LibertyError):
        read_cells(read_liberty(text.replace('"0.02, 0.04"', '"0.02, fast"')))


def test_missing_input_exits_non_zero(tmp_path):
    output = tmp_path / "out.spice"
    assert main([f"{CASES}/no_such.v", f"{CASES}/ctrl_cells.lib", "-o", str(output)]) == 1
    assert main([f"{CASES}/ctrl_small.v", f"{CASES}/no_such.lib", "-o", str(output)]) == 1
    assert not output.exists()
    assert main([f"{CASES}/ctrl_small.v", f"{CASES}/ctrl_cells.lib", "-o", str(output)]) == 0
    assert output.read_text().startswith("* Generated by flow/logic_view.py")
