from pathlib import Path

import pytest

from semquell import cells

CASES = Path(__file__).parent / "cases" / "cells"


def converted(text=None):
    return cells.convert(text or (CASES / "counter.v").read_text(), (CASES / "library.spice").read_text(), "pair")


def test_ports_in_declaration_order_then_supplies():
    assert converted()[0] == ".subckt pair clk rst_n q_1 q_0 vdd vss"
    assert converted()[-1] == ".ends pair"


def test_pins_follow_the_library_order_with_supplies_and_constants():
    lines = converted()
    assert "x1_1 q_0 vss vss vdd vdd _0_ sky130_fd_sc_hd__inv_1" in lines
    assert "x2_2 clk _0_ rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x3_3 clk vdd rst_n vss vss vdd vdd q_1 sky130_fd_sc_hd__dfrtp_1" in lines


def test_an_assigned_port_names_its_net():
    assert not any("state" in line for line in converted())


def test_an_unknown_cell_fails():
    text = (CASES / "counter.v").read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9")
    with pytest.raises(cells.CellError, match="inv_9"):
        converted(text)


def test_an_open_pin_fails():
    text = (CASES / "counter.v").read_text().replace("    .RESET_B(rst_n)\n  );\n  sky130_fd_sc_hd__dfrtp_1 _3_", "  );\n  sky130_fd_sc_hd__dfrtp_1 _3_")
    text = text.replace("    .Q(q[0]),\n", "    .Q(q[0])\n")
    with pytest.raises(cells.CellError, match="RESET_B"):
        converted(text)


def test_a_port_tied_to_a_constant_fails():
    text = (CASES / "counter.v").read_text().replace("assign q[1] = \\state.next ;", "assign q[1] = 1'h0;")
    with pytest.raises(cells.CellError, match="q_1"):
        converted(text)


def test_a_netlist_without_cells_fails():
    with pytest.raises(cells.CellError):
        converted("module pair(a);\n  input a;\nendmodule\n")
