import re
from pathlib import Path

import pytest

from semquell import bench
from semquell.bench import BenchError

STANDIN = Path(__file__).parent / "cases" / "standin"


def split_standin(folder):
    """The stand-in cells in two files: cg_stage alone, and the rest."""
    text = (STANDIN / "cells.spice").read_text()
    blocks = re.findall(r"(?ms)^\.subckt (\w+).*?^\.ends\b[^\n]*\n", text)
    cells = dict(zip(blocks, re.findall(r"(?ms)^\.subckt \w+.*?^\.ends\b[^\n]*\n", text)))
    drawn, rest = folder / "cg_stage.spice", folder / "rest.spice"
    drawn.write_text(cells.pop("cg_stage"))
    rest.write_text("".join(cells.values()))
    return drawn, rest


def environment(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


@pytest.fixture
def standin_root(monkeypatch):
    monkeypatch.chdir(STANDIN)


def test_cells_from_named_files_complete_the_circuit(tmp_path, standin_root):
    drawn, rest = split_standin(tmp_path)
    setting = bench.setting_from_environment(environment(tmp_path, drawn), cells=[str(rest)])
    subcircuits, transistors = bench.read_circuit(setting)
    assert {"cg_stage", "cs_stage", "trim_dac", "bias", "loads"} <= set(subcircuits)
    assert any(transistor.cell == "trim_dac" for transistor in transistors)
    deck = bench.testbench(setting, "title")
    assert deck.index(f'.include "{drawn}"') < deck.index(f'.include "{rest}"') < deck.index(f'.include "{setting.top_file}"')


def test_without_the_named_files_a_cell_is_missing(tmp_path, standin_root):
    drawn, _ = split_standin(tmp_path)
    setting = bench.setting_from_environment(environment(tmp_path, drawn))
    with pytest.raises(BenchError, match="must name every leaf cell"):
        bench.read_circuit(setting)


def test_a_missing_named_file_fails(tmp_path, standin_root):
    drawn, _ = split_standin(tmp_path)
    with pytest.raises(BenchError, match="nothere.spice does not exist"):
        bench.setting_from_environment(environment(tmp_path, drawn), cells=[str(tmp_path / "nothere.spice")])


def test_a_block_defined_twice_fails(tmp_path, standin_root):
    drawn, rest = split_standin(tmp_path)
    setting = bench.setting_from_environment(environment(tmp_path, drawn), cells=[str(rest), str(STANDIN / "cells.spice")])
    with pytest.raises(BenchError, match="is defined in both"):
        bench.read_circuit(setting)


def test_command_line_of_a_bench():
    assert bench.arguments([]).cells == []
    assert bench.arguments(["--cells", "a.spice", "b.spice"]).cells == ["a.spice", "b.spice"]
    with pytest.raises(BenchError, match="expected at least one argument"):
        bench.arguments(["--cells"])
    with pytest.raises(BenchError, match="unknown arguments"):
        bench.arguments(["--cell", "a.spice"])


def test_missing_and_empty_run_files_fail(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        bench.written(tmp_path / "curves_ac.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        bench.written(tmp_path / "empty.txt")
