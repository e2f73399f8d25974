from pathlib import Path

import pytest

from semquell import bench, netlist, trim

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin"


def standin():
    return netlist.read(STANDIN / "cells.spice", STANDIN / "spice" / "lna.spice")


def by_instance(transistors):
    return {transistor.instance: transistor for transistor in transistors}


def test_cards_fold_continuations_and_drop_comments():
    text = "* title\nXM1 a b\n+ c d MODEL w=1 $ note\n\n; gone\nR1 a b 1k ; note\n"
    assert netlist.cards(text) == ["xm1 a b c d model w=1", "r1 a b 1k"]


def test_subcircuit_parameters_and_braces_are_not_nodes():
    found = netlist.parse(".subckt leg a b scale=2\nx1 a b c d sky130_fd_pr__nfet_01v8 w={0.5 * scale} l = 1\n.ends\n")
    assert found["leg"].ports == ["a", "b"]
    assert found["leg"].elements[0].nodes == ["a", "b", "c", "d"]
    assert found["leg"].elements[0].model == "sky130_fd_pr__nfet_01v8"


def test_first_definition_wins(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt cell a\nx1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n")
    second.write_text(".subckt cell a\nx9 a a a a sky130_fd_pr__pfet_01v8\n.ends\n")
    assert netlist.read(first, second)["cell"].elements[0].name == "x1"


def test_include_is_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a\n.ends\n")
    (tmp_path / "outer.spice").write_text('.include "inner.spice"\n.subckt outer a\nx1 a inner\n.ends\n')
    assert set(netlist.read(tmp_path / "outer.spice")) == {"inner", "outer"}


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt cell a\nx1 a a a a sky130_fd_pr__nfet_01v8\n")


def test_flatten_names_devices_as_ngspice_does():
    transistors = by_instance(netlist.flatten(standin(), "lna", "xdut", bench.TOP_NETS))
    leg = transistors["xdut.xdac.xb2.xms"]
    assert leg.device == "m.xdut.xdac.xb2.xms.msky130_fd_pr__pfet_01v8"
    assert leg.nets == {"d": "xdut.csb", "g": "xdut.xdac.xb2.trim_b", "s": "xdut.xdac.xb2.leg", "b": "vdd"}
    assert transistors["xdut.xdac.xb2.xinvn"].aliases["g"] == ["trim", "trim2", "trim2", "trim2"]
    assert len(transistors) == 43


def test_flatten_fails_on_a_missing_cell():
    subcircuits = standin()
    del subcircuits["cs_stage"]
    with pytest.raises(netlist.MissingCell):
        netlist.flatten(subcircuits, "lna", "xdut", bench.TOP_NETS)


def test_flatten_fails_on_a_port_count_mismatch():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(standin(), "lna", "xdut", bench.TOP_NETS[:-1])


def test_m1_is_found_by_nets_in_either_orientation():
    assert trim.m1_devices(standin()) == ["m.xdut.xcg.xm1a.msky130_fd_pr__nfet_01v8", "m.xdut.xcg.xm1b.msky130_fd_pr__nfet_01v8"]


def test_m1_is_found_in_an_extracted_cell_with_pieces_of_nets():
    subcircuits = netlist.read(CASES / "cg_stage_rc.spice", STANDIN / "spice" / "lna.spice")
    assert trim.m1_devices(subcircuits) == [f"m.xdut.xcg.x{index}.msky130_fd_pr__nfet_01v8" for index in range(3)]


def test_m1_missing_fails():
    subcircuits = netlist.parse(".subckt cg_stage in dcg vbcg vbsrc vss\nx1 dcg vbcg vss vss sky130_fd_pr__nfet_01v8\n.ends\n"
                                ".subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7\nxcg in dcg vbcg vbsrc vss cg_stage\n.ends\n")
    with pytest.raises(bench.BenchError):
        trim.m1_devices(subcircuits)
